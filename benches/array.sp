JORDAC array: charge weights of the extracted capacitor array

.include ../cells/jordac_array.spice

* TIMING
* RSTA falls at 0.1 us and leaves the LSB nodes at VCM. From 0.3 us each element steps in turn,
* slots 0 to 30 and then LSB bits 0 to 4, one every 40 ns. At 1.74 us OUTP steps up 0.5 V and OUTN
* down 0.5 V, and the charge that follows into VG gives CF as the differential circuit sees it.
.param t_rsta=0.1u t_first=0.3u t_step=40n t_edge=1n r_plate=500
.param t_output={t_first + 36*t_step} output_step=0.5 r_output=500

* REFERENCE AND RESET
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 50
VRSTA rsta_source 0 PWL(0 {vdd} {t_rsta} {vdd} {t_rsta + t_edge} 0)
RRSTA rsta_source rsta 1k

* OUTPUTS
* Each output sits on VCM through 500 Ohm, as the OTA would hold it, and steps after the elements.
* Anti-phase steps, as in the running circuit, let any coupling from VG to its own side's output
* subtract from CF.
VOUTP outp_source 0 PWL(0 {vcm} {t_output} {vcm} {t_output + t_edge} {vcm + output_step})
ROUTP outp_source outp {r_output}
VOUTN outn_source 0 PWL(0 {vcm} {t_output} {vcm} {t_output + t_edge} {vcm - output_step})
ROUTN outn_source outn {r_output}

* VIRTUAL GROUNDS
* Each VG node sits on VCM through an ammeter. A copy of its current charges 1 pF, so qp and qn read
* the charge into VG in pC. The 1 Tohm across each holds it at DC and droops 2 ppm over the record.
VVGP vgp vcm 0
VVGN vgn vcm 0
FQP 0 qp VVGP 1
CQP qp 0 1p
RQP qp 0 1T
FQN 0 qn VVGN 1
CQN qn 0 1p
RQN qn 0 1T

* BOTTOM PLATES
* Each plate is driven through the on-resistance of an element's transfer gate, P rising from VREFN
* to VREFP while N falls.
VBP0 bp0_source 0 PWL(0 {vrefn} {t_first + 0*t_step} {vrefn} {t_first + 0*t_step + t_edge} {vrefp})
RBP0 bp0_source bp0 {r_plate}
VBN0 bn0_source 0 PWL(0 {vrefp} {t_first + 0*t_step} {vrefp} {t_first + 0*t_step + t_edge} {vrefn})
RBN0 bn0_source bn0 {r_plate}
VBP1 bp1_source 0 PWL(0 {vrefn} {t_first + 1*t_step} {vrefn} {t_first + 1*t_step + t_edge} {vrefp})
RBP1 bp1_source bp1 {r_plate}
VBN1 bn1_source 0 PWL(0 {vrefp} {t_first + 1*t_step} {vrefp} {t_first + 1*t_step + t_edge} {vrefn})
RBN1 bn1_source bn1 {r_plate}
VBP2 bp2_source 0 PWL(0 {vrefn} {t_first + 2*t_step} {vrefn} {t_first + 2*t_step + t_edge} {vrefp})
RBP2 bp2_source bp2 {r_plate}
VBN2 bn2_source 0 PWL(0 {vrefp} {t_first + 2*t_step} {vrefp} {t_first + 2*t_step + t_edge} {vrefn})
RBN2 bn2_source bn2 {r_plate}
VBP3 bp3_source 0 PWL(0 {vrefn} {t_first + 3*t_step} {vrefn} {t_first + 3*t_step + t_edge} {vrefp})
RBP3 bp3_source bp3 {r_plate}
VBN3 bn3_source 0 PWL(0 {vrefp} {t_first + 3*t_step} {vrefp} {t_first + 3*t_step + t_edge} {vrefn})
RBN3 bn3_source bn3 {r_plate}
VBP4 bp4_source 0 PWL(0 {vrefn} {t_first + 4*t_step} {vrefn} {t_first + 4*t_step + t_edge} {vrefp})
RBP4 bp4_source bp4 {r_plate}
VBN4 bn4_source 0 PWL(0 {vrefp} {t_first + 4*t_step} {vrefp} {t_first + 4*t_step + t_edge} {vrefn})
RBN4 bn4_source bn4 {r_plate}
VBP5 bp5_source 0 PWL(0 {vrefn} {t_first + 5*t_step} {vrefn} {t_first + 5*t_step + t_edge} {vrefp})
RBP5 bp5_source bp5 {r_plate}
VBN5 bn5_source 0 PWL(0 {vrefp} {t_first + 5*t_step} {vrefp} {t_first + 5*t_step + t_edge} {vrefn})
RBN5 bn5_source bn5 {r_plate}
VBP6 bp6_source 0 PWL(0 {vrefn} {t_first + 6*t_step} {vrefn} {t_first + 6*t_step + t_edge} {vrefp})
RBP6 bp6_source bp6 {r_plate}
VBN6 bn6_source 0 PWL(0 {vrefp} {t_first + 6*t_step} {vrefp} {t_first + 6*t_step + t_edge} {vrefn})
RBN6 bn6_source bn6 {r_plate}
VBP7 bp7_source 0 PWL(0 {vrefn} {t_first + 7*t_step} {vrefn} {t_first + 7*t_step + t_edge} {vrefp})
RBP7 bp7_source bp7 {r_plate}
VBN7 bn7_source 0 PWL(0 {vrefp} {t_first + 7*t_step} {vrefp} {t_first + 7*t_step + t_edge} {vrefn})
RBN7 bn7_source bn7 {r_plate}
VBP8 bp8_source 0 PWL(0 {vrefn} {t_first + 8*t_step} {vrefn} {t_first + 8*t_step + t_edge} {vrefp})
RBP8 bp8_source bp8 {r_plate}
VBN8 bn8_source 0 PWL(0 {vrefp} {t_first + 8*t_step} {vrefp} {t_first + 8*t_step + t_edge} {vrefn})
RBN8 bn8_source bn8 {r_plate}
VBP9 bp9_source 0 PWL(0 {vrefn} {t_first + 9*t_step} {vrefn} {t_first + 9*t_step + t_edge} {vrefp})
RBP9 bp9_source bp9 {r_plate}
VBN9 bn9_source 0 PWL(0 {vrefp} {t_first + 9*t_step} {vrefp} {t_first + 9*t_step + t_edge} {vrefn})
RBN9 bn9_source bn9 {r_plate}
VBP10 bp10_source 0 PWL(0 {vrefn} {t_first + 10*t_step} {vrefn} {t_first + 10*t_step + t_edge} {vrefp})
RBP10 bp10_source bp10 {r_plate}
VBN10 bn10_source 0 PWL(0 {vrefp} {t_first + 10*t_step} {vrefp} {t_first + 10*t_step + t_edge} {vrefn})
RBN10 bn10_source bn10 {r_plate}
VBP11 bp11_source 0 PWL(0 {vrefn} {t_first + 11*t_step} {vrefn} {t_first + 11*t_step + t_edge} {vrefp})
RBP11 bp11_source bp11 {r_plate}
VBN11 bn11_source 0 PWL(0 {vrefp} {t_first + 11*t_step} {vrefp} {t_first + 11*t_step + t_edge} {vrefn})
RBN11 bn11_source bn11 {r_plate}
VBP12 bp12_source 0 PWL(0 {vrefn} {t_first + 12*t_step} {vrefn} {t_first + 12*t_step + t_edge} {vrefp})
RBP12 bp12_source bp12 {r_plate}
VBN12 bn12_source 0 PWL(0 {vrefp} {t_first + 12*t_step} {vrefp} {t_first + 12*t_step + t_edge} {vrefn})
RBN12 bn12_source bn12 {r_plate}
VBP13 bp13_source 0 PWL(0 {vrefn} {t_first + 13*t_step} {vrefn} {t_first + 13*t_step + t_edge} {vrefp})
RBP13 bp13_source bp13 {r_plate}
VBN13 bn13_source 0 PWL(0 {vrefp} {t_first + 13*t_step} {vrefp} {t_first + 13*t_step + t_edge} {vrefn})
RBN13 bn13_source bn13 {r_plate}
VBP14 bp14_source 0 PWL(0 {vrefn} {t_first + 14*t_step} {vrefn} {t_first + 14*t_step + t_edge} {vrefp})
RBP14 bp14_source bp14 {r_plate}
VBN14 bn14_source 0 PWL(0 {vrefp} {t_first + 14*t_step} {vrefp} {t_first + 14*t_step + t_edge} {vrefn})
RBN14 bn14_source bn14 {r_plate}
VBP15 bp15_source 0 PWL(0 {vrefn} {t_first + 15*t_step} {vrefn} {t_first + 15*t_step + t_edge} {vrefp})
RBP15 bp15_source bp15 {r_plate}
VBN15 bn15_source 0 PWL(0 {vrefp} {t_first + 15*t_step} {vrefp} {t_first + 15*t_step + t_edge} {vrefn})
RBN15 bn15_source bn15 {r_plate}
VBP16 bp16_source 0 PWL(0 {vrefn} {t_first + 16*t_step} {vrefn} {t_first + 16*t_step + t_edge} {vrefp})
RBP16 bp16_source bp16 {r_plate}
VBN16 bn16_source 0 PWL(0 {vrefp} {t_first + 16*t_step} {vrefp} {t_first + 16*t_step + t_edge} {vrefn})
RBN16 bn16_source bn16 {r_plate}
VBP17 bp17_source 0 PWL(0 {vrefn} {t_first + 17*t_step} {vrefn} {t_first + 17*t_step + t_edge} {vrefp})
RBP17 bp17_source bp17 {r_plate}
VBN17 bn17_source 0 PWL(0 {vrefp} {t_first + 17*t_step} {vrefp} {t_first + 17*t_step + t_edge} {vrefn})
RBN17 bn17_source bn17 {r_plate}
VBP18 bp18_source 0 PWL(0 {vrefn} {t_first + 18*t_step} {vrefn} {t_first + 18*t_step + t_edge} {vrefp})
RBP18 bp18_source bp18 {r_plate}
VBN18 bn18_source 0 PWL(0 {vrefp} {t_first + 18*t_step} {vrefp} {t_first + 18*t_step + t_edge} {vrefn})
RBN18 bn18_source bn18 {r_plate}
VBP19 bp19_source 0 PWL(0 {vrefn} {t_first + 19*t_step} {vrefn} {t_first + 19*t_step + t_edge} {vrefp})
RBP19 bp19_source bp19 {r_plate}
VBN19 bn19_source 0 PWL(0 {vrefp} {t_first + 19*t_step} {vrefp} {t_first + 19*t_step + t_edge} {vrefn})
RBN19 bn19_source bn19 {r_plate}
VBP20 bp20_source 0 PWL(0 {vrefn} {t_first + 20*t_step} {vrefn} {t_first + 20*t_step + t_edge} {vrefp})
RBP20 bp20_source bp20 {r_plate}
VBN20 bn20_source 0 PWL(0 {vrefp} {t_first + 20*t_step} {vrefp} {t_first + 20*t_step + t_edge} {vrefn})
RBN20 bn20_source bn20 {r_plate}
VBP21 bp21_source 0 PWL(0 {vrefn} {t_first + 21*t_step} {vrefn} {t_first + 21*t_step + t_edge} {vrefp})
RBP21 bp21_source bp21 {r_plate}
VBN21 bn21_source 0 PWL(0 {vrefp} {t_first + 21*t_step} {vrefp} {t_first + 21*t_step + t_edge} {vrefn})
RBN21 bn21_source bn21 {r_plate}
VBP22 bp22_source 0 PWL(0 {vrefn} {t_first + 22*t_step} {vrefn} {t_first + 22*t_step + t_edge} {vrefp})
RBP22 bp22_source bp22 {r_plate}
VBN22 bn22_source 0 PWL(0 {vrefp} {t_first + 22*t_step} {vrefp} {t_first + 22*t_step + t_edge} {vrefn})
RBN22 bn22_source bn22 {r_plate}
VBP23 bp23_source 0 PWL(0 {vrefn} {t_first + 23*t_step} {vrefn} {t_first + 23*t_step + t_edge} {vrefp})
RBP23 bp23_source bp23 {r_plate}
VBN23 bn23_source 0 PWL(0 {vrefp} {t_first + 23*t_step} {vrefp} {t_first + 23*t_step + t_edge} {vrefn})
RBN23 bn23_source bn23 {r_plate}
VBP24 bp24_source 0 PWL(0 {vrefn} {t_first + 24*t_step} {vrefn} {t_first + 24*t_step + t_edge} {vrefp})
RBP24 bp24_source bp24 {r_plate}
VBN24 bn24_source 0 PWL(0 {vrefp} {t_first + 24*t_step} {vrefp} {t_first + 24*t_step + t_edge} {vrefn})
RBN24 bn24_source bn24 {r_plate}
VBP25 bp25_source 0 PWL(0 {vrefn} {t_first + 25*t_step} {vrefn} {t_first + 25*t_step + t_edge} {vrefp})
RBP25 bp25_source bp25 {r_plate}
VBN25 bn25_source 0 PWL(0 {vrefp} {t_first + 25*t_step} {vrefp} {t_first + 25*t_step + t_edge} {vrefn})
RBN25 bn25_source bn25 {r_plate}
VBP26 bp26_source 0 PWL(0 {vrefn} {t_first + 26*t_step} {vrefn} {t_first + 26*t_step + t_edge} {vrefp})
RBP26 bp26_source bp26 {r_plate}
VBN26 bn26_source 0 PWL(0 {vrefp} {t_first + 26*t_step} {vrefp} {t_first + 26*t_step + t_edge} {vrefn})
RBN26 bn26_source bn26 {r_plate}
VBP27 bp27_source 0 PWL(0 {vrefn} {t_first + 27*t_step} {vrefn} {t_first + 27*t_step + t_edge} {vrefp})
RBP27 bp27_source bp27 {r_plate}
VBN27 bn27_source 0 PWL(0 {vrefp} {t_first + 27*t_step} {vrefp} {t_first + 27*t_step + t_edge} {vrefn})
RBN27 bn27_source bn27 {r_plate}
VBP28 bp28_source 0 PWL(0 {vrefn} {t_first + 28*t_step} {vrefn} {t_first + 28*t_step + t_edge} {vrefp})
RBP28 bp28_source bp28 {r_plate}
VBN28 bn28_source 0 PWL(0 {vrefp} {t_first + 28*t_step} {vrefp} {t_first + 28*t_step + t_edge} {vrefn})
RBN28 bn28_source bn28 {r_plate}
VBP29 bp29_source 0 PWL(0 {vrefn} {t_first + 29*t_step} {vrefn} {t_first + 29*t_step + t_edge} {vrefp})
RBP29 bp29_source bp29 {r_plate}
VBN29 bn29_source 0 PWL(0 {vrefp} {t_first + 29*t_step} {vrefp} {t_first + 29*t_step + t_edge} {vrefn})
RBN29 bn29_source bn29 {r_plate}
VBP30 bp30_source 0 PWL(0 {vrefn} {t_first + 30*t_step} {vrefn} {t_first + 30*t_step + t_edge} {vrefp})
RBP30 bp30_source bp30 {r_plate}
VBN30 bn30_source 0 PWL(0 {vrefp} {t_first + 30*t_step} {vrefp} {t_first + 30*t_step + t_edge} {vrefn})
RBN30 bn30_source bn30 {r_plate}
VBP31 bp31_source 0 PWL(0 {vrefn} {t_first + 31*t_step} {vrefn} {t_first + 31*t_step + t_edge} {vrefp})
RBP31 bp31_source bp31 {r_plate}
VBN31 bn31_source 0 PWL(0 {vrefp} {t_first + 31*t_step} {vrefp} {t_first + 31*t_step + t_edge} {vrefn})
RBN31 bn31_source bn31 {r_plate}
VBP32 bp32_source 0 PWL(0 {vrefn} {t_first + 32*t_step} {vrefn} {t_first + 32*t_step + t_edge} {vrefp})
RBP32 bp32_source bp32 {r_plate}
VBN32 bn32_source 0 PWL(0 {vrefp} {t_first + 32*t_step} {vrefp} {t_first + 32*t_step + t_edge} {vrefn})
RBN32 bn32_source bn32 {r_plate}
VBP33 bp33_source 0 PWL(0 {vrefn} {t_first + 33*t_step} {vrefn} {t_first + 33*t_step + t_edge} {vrefp})
RBP33 bp33_source bp33 {r_plate}
VBN33 bn33_source 0 PWL(0 {vrefp} {t_first + 33*t_step} {vrefp} {t_first + 33*t_step + t_edge} {vrefn})
RBN33 bn33_source bn33 {r_plate}
VBP34 bp34_source 0 PWL(0 {vrefn} {t_first + 34*t_step} {vrefn} {t_first + 34*t_step + t_edge} {vrefp})
RBP34 bp34_source bp34 {r_plate}
VBN34 bn34_source 0 PWL(0 {vrefp} {t_first + 34*t_step} {vrefp} {t_first + 34*t_step + t_edge} {vrefn})
RBN34 bn34_source bn34 {r_plate}
VBP35 bp35_source 0 PWL(0 {vrefn} {t_first + 35*t_step} {vrefn} {t_first + 35*t_step + t_edge} {vrefp})
RBP35 bp35_source bp35 {r_plate}
VBN35 bn35_source 0 PWL(0 {vrefp} {t_first + 35*t_step} {vrefp} {t_first + 35*t_step + t_edge} {vrefn})
RBN35 bn35_source bn35 {r_plate}

* ARRAY
XARRAY
+ bp35 bp34 bp33 bp32 bp31 bp30 bp29 bp28 bp27 bp26 bp25 bp24 bp23 bp22 bp21 bp20 bp19 bp18 bp17 bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn35 bn34 bn33 bn32 bn31 bn30 bn29 bn28 bn27 bn26 bn25 bn24 bn23 bn22 bn21 bn20 bn19 bn18 bn17 bn16 bn15 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vgp vgn outp outn vcm rsta 0 jordac_array

.control
set num_threads=1
save qp qn
tran 0.2n 1.8u 0 0.5n
wrdata array.dat qp qn
rusage all
.endc
.end
