JORDAC model_cvg: capacitance of each VG node with the array and CF in place

.include ../cells/jordac_array.spice

* The plates and outputs sit on VCM and the LSB reset switch is off, as when running. Each VG is
* driven in anti-phase, so the coupling between the two VG nodes counts as the differential circuit
* sees it, and the current into it gives all of the node's capacitance apart from the OTA's input.

VCMSRC vcm 0 {vcm}
VRSTA rsta 0 0
XARRAYCV
+ plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp
+ plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp plp
+ pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln
+ pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln pln
+ vgp vgn outp outn vcm rsta 0 jordac_array
VPLP plp 0 {vcm}
VPLN pln 0 {vcm}
VOUTP outp 0 {vcm}
VOUTN outn 0 {vcm}
VDRIVEP vgp 0 dc {vcm} ac 1
VDRIVEN vgn 0 dc {vcm} ac -1
.nodeset v(xarraycv.lsbp)={vcm} v(xarraycv.lsbn)={vcm}

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_vg_array_pf = 1e12*0.5*(imag(-i(vdrivep)) + imag(i(vdriven)))/(2*pi*1e6)
print c_vg_array_pf
rusage all
.endc

.end
