* lone drawn unit in the form that Magic's ext2spice writes, with 2.8 fF between its plates
X0 TOP CP_0_0/m3_n686_n540# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 CP_0_0/m3_n686_n540# TOP 2.8f
C1 TOP VSUBS 1.18f $ **FLOATING
C2 CP_0_0/m3_n686_n540# VSUBS 1.70f $ **FLOATING
