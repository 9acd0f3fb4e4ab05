.subckt padtrac_bias IREF VBP VBN VCP VCN VSP VSN DUMP VDD VSS

* reference diode, cascoded to the pump's dn drain voltage
xmnref xnr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ one dn unit
xmncr IREF VCN xnr VSS sky130_fd_pr__nfet_01v8 w=15 l=0.75 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ quarter of a dn cascode
xrvbn IREF VBN VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ filter, no dc current
xcvbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4 $ 3.3 pF

* feed to the pmos diode, cascoded like the reference
xmnfd xnf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ one dn unit
xmncf vbpd VCN xnf VSS sky130_fd_pr__nfet_01v8 w=15 l=0.75 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 $ quarter of a dn cascode
xmpdi xpd VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ one up unit
xmpcd vbpd VCP xpd VDD sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ quarter of an up cascode
xrvbp vbpd VBP VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ filter, no dc current
xcvbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4 $ 3.3 pF

* start and vcn branch, fed from an uncascoded copy so that IREF alone starts it
xmnst pm VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ one dn unit, 25 uA
xmpm1 pm pm VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode of the start mirror
xmpm2 VCN pm VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 100 uA, to take the cascode gate charge
xmpm3 VSN pm VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA to the VSN diode
xmncn VCN VCN ycn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ a dn cascode at its current
xrcn ycn VSS VSS sky130_fd_pr__res_high_po w=0.69 l=3.2 $ sets the dn unit drain near 0.2 V, flat over temperature where a triode device doubles
xcvcn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=19 $ 24 pF, settles behind its 3.3 kohm source within 0.1 us

* vcp branch
xmnsk1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ four dn units, 100 uA for the cascode gate charge
xmnsk2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmnsk3 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmnsk4 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xrcp VDD ycp VSS sky130_fd_pr__res_high_po w=0.69 l=2.7 $ sets the up unit drain near 0.17 V below VDD, which leaves the output cascode more of the window edge
xmpcp VCP VCP ycp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ an up cascode at its current
xcvcp VCP VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 $ 10 pF for the cascode gate charge

* starve rails for the pfd reset path
xmnsp VSP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ one dn unit, 25 uA to the VSP diode
xmpsp VSP VSP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 4 um fingers, the pfd's pull-up starve unit, which a single 8 um finger misses by 9 to 15 %
xmnsn VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for VSN

* dump divider at 0.44 VDD
xrdt VDD DUMP VSS sky130_fd_pr__res_high_po w=0.69 l=48 $ upper leg, 22 kohm
xrdb DUMP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=37.5 $ lower leg, 17.6 kohm, 0.44 of the supply
xcdmp DUMP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5 pF

.ends padtrac_bias
