.subckt padtrac_pump UP DN RUN RD_UP RD_DN OUT_INT DUMP TUP TDN VBP VBN VCP VCN VDD VSS

* up source, four units
xmpu1 xp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ 300 um2 unit, one mismatch draw each
xmpu2 xp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ unit 2, own draw
xmpu3 xp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ unit 3, own draw
xmpu4 xp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=2 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 $ unit 4, own draw

* up switched cascodes
xmpuo OUT_INT guo xp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ wide for 0.15 V saturation at 100 uA, short for gate charge
xmpud DUMP gud xp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ dump cascode, same as the output one
xmput TUP gut xp VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=8 ad=14.5 as=18.12 pd=102.3 ps=127.9 $ test cascode, same as the output one

* dn source, four units
xmnd1 xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 150 um2 unit, one mismatch draw each
xmnd2 xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ unit 2, own draw
xmnd3 xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ unit 3, own draw
xmnd4 xn VBN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=2.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ unit 4, own draw

* dn switched cascodes
xmndo OUT_INT gdo xn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 0.75 um shifts less with drain voltage at the 0.45 V edge, 0.13 V saturation at 100 uA
xmndd DUMP gdd xn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ dump cascode, same as the output one
xmndt TDN gdt xn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.75 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ test cascode, same as the output one

* up steering logic
xmpuaa nup UP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpuab nup RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnuaa nup UP uas VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnuab uas RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpub aup nup VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnub aup nup VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpuca ucs aup VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpucb dup RD_UP ucs VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnuca dup aup VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnucb dup RD_UP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* up cascode drivers, VDD off, VCP on
xmpguo guo aup VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off, weaker so that the pair makes before it breaks
xmnguo guo aup VCP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ turn-on, strong for the 1.2 V travel before conduction
xmpgud gud dup VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off, weaker so that the pair makes before it breaks
xmngud gud dup VCP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ turn-on, strong for the 1.2 V travel before conduction
xmpgut gut RD_UP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ turn-off, weaker so that the pair makes before it breaks
xmngut gut RD_UP VCP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ turn-on, strong for the 1.2 V travel before conduction

* dn steering logic
xmpdaa ndn DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdab ndn RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndaa ndn DN das VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndab das RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdb adn ndn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmndb adn ndn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdc bdn adn VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmndc bdn adn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpdda dds adn VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpddb ddn RD_DN dds VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmndda ddn adn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnddb ddn RD_DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpde edn ddn VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnde edn ddn VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpdf frd RD_DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndf frd RD_DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn cascode drivers, VSS off, VCN on
xmpgdo gdo bdn VCN VCN sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=2 ad=7.54 as=15.08 pd=52.58 ps=105.16 $ turn-on from VCN near 1 V, low threshold so it conducts at ss_cold, wide for the 0.75 um gate
xmngdo gdo bdn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turn-off, weaker so that the pair makes before it breaks
xmpgdd gdd edn VCN VCN sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=2 ad=7.54 as=15.08 pd=52.58 ps=105.16 $ turn-on from VCN near 1 V, low threshold so it conducts at ss_cold, wide for the 0.75 um gate
xmngdd gdd edn VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turn-off, weaker so that the pair makes before it breaks
xmpgdt gdt frd VCN VCN sky130_fd_pr__pfet_01v8_lvt w=52 l=0.35 nf=2 ad=7.54 as=15.08 pd=52.58 ps=105.16 $ turn-on from VCN near 1 V, low threshold so it conducts at ss_cold, wide for the 0.75 um gate
xmngdt gdt frd VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ turn-off, weaker so that the pair makes before it breaks

.ends padtrac_pump
