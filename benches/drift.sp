JORDAC leakage into the floating VG nodes in the running state

.include ../cells/jordac_ota.spice
.include ../cells/jordac_fb.spice
.include ../cells/jordac_array.spice

* Each block's VG pin is held at VCM through its own ammeter, so the reset gate
* of jordac_fb, the OTA input gates and the array are read apart. Currents are
* printed in pA into one VG node, so a negative figure discharges VG towards VSS.

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP vrefp 0 {vrefp}
VREFN vrefn 0 {vrefn}
VCM vcm 0 {vcm}
IBN vdd ibn 10u
IBP ibp 0 10u

* VG HOLD AND AMMETERS
VHOLD vghold 0 {vcm}
VFBP vghold vgp_fb 0
VFBN vghold vgn_fb 0
VOTAP vghold vgp_ota 0
VOTAN vghold vgn_ota 0
VARRAYP vghold vgp_array 0
VARRAYN vghold vgn_array 0

* OUTPUTS
* CF of the P side sits in the array, from VGP to OUTN, so an AC drive on OUTN reads it through VARRAYP.
VOUTP outp 0 {vcm}
VOUTN outn 0 dc {vcm} ac 0

* RESET CONTROLS
* The array has its own RSTA, raised only to read the LSB-node reset switch's
* junctions through its VSS pin.
VRSTA rsta 0 0
VRSTAB rstab 0 {vdd}
VRSTAARRAY rsta_array 0 0
VSSARRAY vss_array 0 0

* PLATES
* P plates on VREFP and N plates on VREFN, full scale. MIM units carry no DC
* current, so the code sets only the AC drives, a thermometer unit and LSB
* bit 0, both on the P side. Their ratio is the bridge's share of charge on the
* LSB node.
VTHERMOMETER botp30 0 dc {vrefp} ac 0
VLSB botp31 0 dc {vrefp} ac 0

* CORE
XOTA vgp_ota vgn_ota outp outn vcm ibn ibp vdd 0 jordac_ota
XFB vgp_fb vgn_fb outp outn rsta rstab vdd 0 jordac_fb
XARRAY
+ vrefp vrefp vrefp vrefp botp31 botp30 vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+ vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp
+ vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vgp_array vgn_array outp outn vcm rsta_array vss_array jordac_array

* SOLVER
* Every junction carries GMIN in parallel, and the default 1 pS would add 0.8 pA
* at VCM, more than the leakage at 85 C. ABSTOL drops with it so that fA
* currents converge.
.options gmin=1e-21 abstol=1e-21

.control
set num_threads=1

* LEVELS
* The control language can't read deck parameters, so the output and RSTA
* levels come from the sources.
op
let level = v(vcm)
set mid_keep = "$&level"
let level = v(vcm) + 0.4
set high_keep = "$&level"
let level = v(vcm) - 0.4
set low_keep = "$&level"
let level = v(vdd)
set supply_keep = "$&level"

* CAPACITANCES
* One AC drive at a time, so that VARRAYP reads one capacitance in each run.
alter @voutn[acmag] = 1
ac lin 1 1k 1k
let cf_pf = 1e12*mag(i(varrayp))/(2*pi*1e3)
set cf_keep = "$&cf_pf"
alter @voutn[acmag] = 0
alter @vthermometer[acmag] = 1
ac lin 1 1k 1k
let unit_ff = 1e15*mag(i(varrayp))/(2*pi*1e3)
set unit_keep = "$&unit_ff"
alter @vthermometer[acmag] = 0
alter @vlsb[acmag] = 1
ac lin 1 1k 1k
let bridge_share = 1e15*mag(i(varrayp))/(2*pi*1e3)/$unit_keep
alter @vlsb[acmag] = 0
let cf_pf = $cf_keep
let unit_ff = $unit_keep
echo "cf_pf = $&cf_pf"
echo "unit_ff = $&unit_ff"
echo "bridge_share = $&bridge_share"
set bridge_keep = "$&bridge_share"

* LEAKAGE AT EACH TEMPERATURE
* The first pass stays at the corner temperature. The reset interval is set
* from the passes at 37 C and 85 C.
foreach celsius 0 37 85
  if $celsius > 0
    set temp = $celsius
    set tag = _{$celsius}c
  else
    set tag = ""
  end

  * mid-scale outputs, array reset switch off
  alter @voutp[dc] = $mid_keep
  alter @voutn[dc] = $mid_keep
  alter @vrstaarray[dc] = 0
  op
  let current = 0 - 1e12*i(vfbp)
  set fb_keep = "$&current"
  let current = 0 - 1e12*i(votap)
  set ota_keep = "$&current"
  let current = 0 - 1e12*i(varrayp)
  set pin_keep = "$&current"
  let reset_error = abs(v(xfb.resetp) - v(outn))
  if reset_error > 1e-3
    echo "ERROR: the reset node of jordac_fb sits $&reset_error V from its output, no valid operating point"
  end

  * full-scale outputs, OUTN low and OUTP high
  alter @voutp[dc] = $high_keep
  alter @voutn[dc] = $low_keep
  op
  let current = 0 - 1e12*(i(vfbp) + i(votap) + i(varrayp))
  set low_keep_pa = "$&current"
  let current = 0 - 1e12*(i(vfbn) + i(votan) + i(varrayn))
  set high_keep_pa = "$&current"
  let reset_error = max(abs(v(xfb.resetp) - v(outn)), abs(v(xfb.resetn) - v(outp)))
  if reset_error > 1e-3
    echo "ERROR: the reset node of jordac_fb sits $&reset_error V from its output, no valid operating point"
  end

  * LSB node at VCM, as just after reset
  * RSTA high holds the LSB nodes at VCM, and the array's VSS pin then carries the
  * junctions of its two reset switches, four equal diffusions at VCM. One of them
  * is on each LSB node, whose leakage reaches VG divided as a plate's charge is.
  alter @voutp[dc] = $mid_keep
  alter @voutn[dc] = $mid_keep
  alter @vrstaarray[dc] = $supply_keep
  op
  let lsb_error = abs(v(xarray.lsbp) - v(vcm))
  if lsb_error > 1e-3
    echo "ERROR: the LSB node sits $&lsb_error V from VCM with the array in reset"
  end

  * FIGURES
  * The array's VG pin carries no DC current through MIM units, so vg_array stays
  * near zero and the LSB node's leakage appears as vg_bridge.
  let bridge = 0 - $bridge_keep*1e12*i(vssarray)/4
  let total = $fb_keep + $ota_keep + $pin_keep + bridge
  let low = $low_keep_pa + bridge
  let high = $high_keep_pa + bridge
  echo "vg_leak{$tag}_pa = $&total"
  echo "vg_leak_low{$tag}_pa = $&low"
  echo "vg_leak_high{$tag}_pa = $&high"
  echo "vg_fb{$tag}_pa = $fb_keep"
  echo "vg_ota{$tag}_pa = $ota_keep"
  echo "vg_array{$tag}_pa = $pin_keep"
  echo "vg_bridge{$tag}_pa = $&bridge"
end

rusage all
.endc
.end
