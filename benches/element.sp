JORDAC element switch bench
.include ../cells/jordac_element.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The input buffers have their own supply, so the measured current is that of the two cells.
VDD vdd_source 0 {vdd}
RDD vdd_source vdd 1
VLOGIC vlogic 0 {vdd}

* REFERENCES
VREFP vrefp_source 0 {vrefp}
RREFP vrefp_source vrefp_feed 50
LREFP vrefp_feed vrefp 1n
VREFN vrefn_source 0 {vrefn}
RREFN vrefn_source vrefn_feed 50
LREFN vrefn_feed vrefn 1n
VVCM vcm_source 0 {vcm}
RVCM vcm_source vcm_feed 50
LVCM vcm_feed vcm 1n

* ARRAY TOP PLATES
* An ideal source at VCM stands in for the virtual ground on the far side of the array.
VTOP top 0 {vcm}

* INPUT SEQUENCE
* Events every 300 ns: PARK falls with D low, D rises, D falls, PARK rises, PARK falls as D
* rises (the first code out of reset), PARK rises with D high, D falls while parked, PARK falls
* as D rises again, and PARK rises as D falls at the same instant.
VDIN d_in 0 PWL(0 0 600n 0 601n {vdd} 900n {vdd} 901n 0 1500n 0 1501n {vdd} 2100n {vdd} 2101n 0
+ 2400n 0 2401n {vdd} 2700n {vdd} 2701n 0)
VPARKIN park_in 0 PWL(0 {vdd} 300n {vdd} 301n 0 1200n 0 1201n {vdd} 1500n {vdd} 1501n 0 1800n 0 1801n {vdd}
+ 2400n {vdd} 2401n 0 2700n 0 2701n {vdd})
VPARKBIN parkb_in 0 PWL(0 0 300n 0 301n {vdd} 1200n {vdd} 1201n 0 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0
+ 2400n 0 2401n {vdd} 2700n {vdd} 2701n 0)
XBD d_in 0 0 vlogic vlogic d sky130_fd_sc_hd__buf_2
XBPARK park_in 0 0 vlogic vlogic park sky130_fd_sc_hd__buf_2
XBPARKB parkb_in 0 0 vlogic vlogic parkb sky130_fd_sc_hd__buf_2

* ONE-UNIT ELEMENT
XE1 d park parkb vrefp vrefn vcm botp1 botn1 vdd 0 jordac_element
XC1P top botp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC1N top botn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* SIXTEEN-UNIT ELEMENT
XE16 d park parkb vrefp vrefn vcm botp16 botn16 vdd 0 jordac_element
XC16P0 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P1 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P2 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P3 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P4 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P5 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P6 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P7 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P8 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P9 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P10 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P11 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P12 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P13 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P14 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16P15 top botp16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N0 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N1 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N2 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N3 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N4 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N5 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N6 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N7 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N8 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N9 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N10 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N11 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N12 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N13 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N14 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC16N15 top botn16 sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* LONGEST PLATE ROUTE
* A cell feeds mirror-image ports in the two halves of the array, so one of its plate routes
* runs up to about 150 um further than the other. Both plates carry that estimate here.
CROUTEP16 botp16 0 20f
CROUTEN16 botn16 0 20f

* The error tolerance is tightened because the plates are judged to 0.1 mV.
.options reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(vdd) v(d) v(d_in) v(park_in) v(vrefp) v(vrefn) v(vcm) i(vdd)
save v(botp1) v(botn1) v(botp16) v(botn16)
save v(xe1.one_n) v(xe1.one_p) v(xe1.zero_n) v(xe1.zero_p) v(xe1.park_n) v(xe1.park_p)
save v(xe16.one_n) v(xe16.one_p) v(xe16.zero_n) v(xe16.zero_p) v(xe16.park_n) v(xe16.park_p)
tran 100p 3000n

let half = mean(v(vdd))/2

* GATE STATE
* A gate counts as on while either of its halves is past half supply. The strength of the
* most-on gate falls below zero only while the plates float.
define larger(a, b) 0.5*(a + b + abs(a - b))
define strength(n, p) larger(n, v(vdd) - p) - half
let one1 = strength(v(xe1.one_n), v(xe1.one_p))
let zero1 = strength(v(xe1.zero_n), v(xe1.zero_p))
let park1 = strength(v(xe1.park_n), v(xe1.park_p))
let one16 = strength(v(xe16.one_n), v(xe16.one_p))
let zero16 = strength(v(xe16.zero_n), v(xe16.zero_p))
let park16 = strength(v(xe16.park_n), v(xe16.park_p))
let strongest1 = larger(larger(one1, zero1), park1)
let strongest16 = larger(larger(one16, zero16), park16)
let overlap = (one1 gt 0)*(zero1 gt 0) + (one1 gt 0)*(park1 gt 0) + (zero1 gt 0)*(park1 gt 0)
let overlap = overlap + (one16 gt 0)*(zero16 gt 0) + (one16 gt 0)*(park16 gt 0) + (zero16 gt 0)*(park16 gt 0)

* BREAK AT EACH SWITCHING EVENT
let break_min = 1
let break_max = 0
let failed = 0
foreach event 300n 600n 900n 1200n 1500n 1800n 2400n 2700n
  let window = $event + 30e-9
  foreach cell 1 16
    let open_at = -1
    let close_at = -1
    meas tran open_at when strongest$cell=0 fall=1 from=$event to=$&window
    meas tran close_at when strongest$cell=0 rise=1 from=$event to=$&window
    if open_at < 0 or close_at < 0
      let failed = failed + 1
    else
      let gap = close_at - open_at
      if gap < break_min
        let break_min = gap
      end
      if gap > break_max
        let break_max = gap
      end
    end
  end
end
if failed > 0
  echo "ERROR: no break found at $&failed events"
  let break_min = 0
end
let break_min_ns = break_min*1e9
let break_max_ns = break_max*1e9
meas tran overlap_time integ overlap from=10n to=3000n
let overlap_ns = overlap_time*1e9
print break_min_ns break_max_ns overlap_ns

* PLATE ERROR
let parked = v(park_in) gt half
let one = (v(d_in) gt half)*(1 - parked)
let zero = 1 - parked - one
let error_p1 = abs(v(botp1) - parked*v(vcm) - one*v(vrefp) - zero*v(vrefn))
let error_n1 = abs(v(botn1) - parked*v(vcm) - one*v(vrefn) - zero*v(vrefp))
let error_p16 = abs(v(botp16) - parked*v(vcm) - one*v(vrefp) - zero*v(vrefn))
let error_n16 = abs(v(botn16) - parked*v(vcm) - one*v(vrefn) - zero*v(vrefp))

* SETTLING OF THE 16-UNIT PLATES AFTER EACH D EDGE
let settle_max = 0
let reach_max = 0
foreach event 600n 900n
  let window = $event + 295e-9
  let edge_at = -1
  meas tran edge_at when v(d)=half cross=1 from=$event to=$&window
  foreach plate p16 n16
    let settled_at = -1
    let reached_at = -1
    meas tran settled_at when error_$plate=1e-4 fall=last from=$event to=$&window
    meas tran reached_at when error_$plate=1e-2 fall=last from=$event to=$&window
    meas tran final_error find error_$plate at=$&window
    if settled_at < 0 or edge_at < 0 or final_error > 1e-4
      let settled_at = window
    end
    if reached_at < 0 or edge_at < 0
      let reached_at = window
    end
    if settled_at - edge_at > settle_max
      let settle_max = settled_at - edge_at
    end
    if reached_at - edge_at > reach_max
      let reach_max = reached_at - edge_at
    end
  end
end
let settle16_ns = settle_max*1e9
let reach16_ns = reach_max*1e9
print settle16_ns reach16_ns

* ERROR AT THE END OF EACH INTERVAL
let worst = larger(larger(error_p1, error_n1), larger(error_p16, error_n16))
let end_error = 0
foreach event 300n 600n 900n 1200n 1500n 1800n 2100n 2400n 2700n 3000n
  let sample_at = $event - 1e-9
  let end_value = 1
  meas tran end_value find worst at=$&sample_at
  if end_value > end_error
    let end_error = end_value
  end
end
let end_error_mv = end_error*1e3
print end_error_mv

* SUPPLY CURRENT OF BOTH CELLS
meas tran supply avg i(vdd) from=0 to=3000n
let idd_ua = abs(supply)*1e6
print idd_ua
rusage all
.endc
.end
