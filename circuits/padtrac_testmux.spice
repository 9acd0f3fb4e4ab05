.subckt padtrac_testmux TEST_UP TEST_DN TUP TDN TEST RUN RD_UP RD_DN VDD VSS

* input inverters
xm1 test_up_b TEST_UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xm2 test_up_b TEST_UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
xm3 test_dn_b TEST_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xm4 test_dn_b TEST_DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter

* RUN when neither select is high
xm5 run_b test_up_b n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm6 n1 test_dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm7 run_b test_up_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm8 run_b test_dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm9 RUN run_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four driver inputs
xm10 RUN run_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives four driver inputs

* RD_UP for TEST_UP alone
xm11 rd_up_b TEST_UP n2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm12 n2 test_dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm13 rd_up_b TEST_UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm14 rd_up_b test_dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm15 RD_UP rd_up_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the drivers and the wide pass gate
xm16 RD_UP rd_up_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the drivers and the wide pass gate

* RD_DN for TEST_DN alone
xm17 rd_dn_b test_up_b n3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm18 n3 TEST_DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm19 rd_dn_b test_up_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm20 rd_dn_b TEST_DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xm21 RD_DN rd_dn_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the drivers and the wide pass gate
xm22 RD_DN rd_dn_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the drivers and the wide pass gate

* transmission gates
* At 0.8 V on TEST and 1.62 V on the gate, a regular nfet with its body effect is
* hardly on at ss_cold, and no pfet is on. The low-threshold nfet carries the read
* current. The pfet only conducts when TEST sits well above mid-supply.
xm23 TUP RD_UP TEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, 0.32 kohm at ss_cold
xm24 TUP rd_up_b TEST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half, minimum for low leakage
xm25 TDN RD_DN TEST VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt, 0.32 kohm at ss_cold
xm26 TDN rd_dn_b TEST VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half, minimum for low leakage

* wire loads
cwire_test_up_b test_up_b VSS 2f
cwire_test_dn_b test_dn_b VSS 2f
cwire_run_b run_b VSS 2f
cwire_rd_up_b rd_up_b VSS 2f
cwire_rd_dn_b rd_dn_b VSS 2f
.ends padtrac_testmux
