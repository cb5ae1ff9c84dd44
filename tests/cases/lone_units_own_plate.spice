* lone drawn units in the form that Magic's ext2spice writes: a thermometer unit with its strap,
* 2.8 fF between its plates, and a unit drawn as the bridge is, 2.75 fF between its plates
X0 BRIDGE m2_7070_920# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 TOP m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 m3_0_0# TOP 2.8f
C1 BRIDGE m2_7070_920# 2.75f
C2 BRIDGE VSUBS 1.14f $ **FLOATING
C3 TOP VSUBS 1.14f $ **FLOATING
C4 m3_0_0# VSUBS 1.70f $ **FLOATING
C5 m2_7070_920# VSUBS 1.90f $ **FLOATING
