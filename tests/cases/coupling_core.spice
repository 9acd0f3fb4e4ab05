* hand-written extraction of a core with known X-node couplings
.subckt other a b
C0 xpump_xp xpump_guo 1p
.ends other

.subckt padtrac_core UP DN VDD VSS
X0 xpump_xp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
C0 xpump_xp xpump_guo 3f
C1 xpump_xp xpump_gud 1.5e-15
C2 xpump_guo xpump_xp 0.5f
C3 xpump_xp xpump_gut 2f
C4 xpump_xp vcp 0.25f
C5 xpump_xp VSS 40f
C6 xpump_xn xpump_gdo 1f
C7 xpump_xn xpump_gdd 3f
C8 xpump_xn xpump_gdt 0.5f
C9 xpump_xn vcn 0.1f
C10 xpump_xn VSS 20f
C11 xpump_gud VDD 1f
C12 xpump_gdt VSS 1f
C13 xpump_xp xpump_xp 9f
.ends padtrac_core
