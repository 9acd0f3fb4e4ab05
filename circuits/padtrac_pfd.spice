.subckt padtrac_pfd_flop CLK RST RST_B Q VDD VSS

* clock phases
xm1 clk_b CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local clock inverter
xm2 clk_b CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local clock inverter
xm3 clk_i clk_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second phase, one gate later
xm4 clk_i clk_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second phase, one gate later

* master latch, d tied high
xm5 master clk_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ loads the high d while the clock is low
xm6 master_b master n1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ nand with rst_b
xm7 n1 RST_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ nand with rst_b
xm8 master_b master VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ nand with rst_b
xm9 master_b RST_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset forces master_b high
xm10 master clk_i n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while the clock is high
xm11 n2 master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xm12 master clk_b n3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while the clock is high
xm13 n3 master_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* slave latch
xm14 slave clk_i master_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer gate
xm15 slave clk_b master_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ transfer gate
xm16 state slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor with rst
xm17 state RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset clears the state
xm18 state slave n4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor with rst
xm19 n4 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor with rst
xm20 slave clk_b n5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while the clock is low
xm21 n5 state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
xm22 slave clk_i n6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, on while the clock is low
xm23 n6 state VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper

* output
* The reset also acts on the output nor directly, so that the falling edge of the
* output is one gate after rst and not three.
xm24 state_b state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xm25 state_b state VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
xm26 Q state_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output nor, drives the pump driver
xm27 Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output nor, reset pull-down
xm28 Q state_b n7 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output nor, sharp rising edge into the and
xm29 n7 RST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output nor

* wire loads
cwire_clk_b clk_b VSS 2f
cwire_clk_i clk_i VSS 2f
cwire_master master VSS 2f
cwire_master_b master_b VSS 2f
cwire_slave slave VSS 2f
cwire_state state VSS 2f
cwire_state_b state_b VSS 2f
.ends padtrac_pfd_flop

.subckt padtrac_pfd REF DIV UP DN VSP VSN VDD VSS

* flip-flops
xup REF rst rst_b UP VDD VSS padtrac_pfd_flop
xdn DIV rst rst_b DN VDD VSS padtrac_pfd_flop

* reset timing
* One starved current is always on. It is dumped to VDD while nand_out is high,
* steered into nand_out while UP and DN are both high, and into delay_out once
* and_out rises. Keeping the source on avoids switching the channel charge of an
* L=1 device, which would otherwise set the delay instead of C*V/I.
xm1 steer VSN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ starve, 2.5 times the bias diode, 62 uA
xm2 VDD nand_out steer VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump, hands over to the and as nand_out falls

* and of UP and DN
xm3 nand_out UP s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ steers into nand_out, UP on top
xm4 s1 DN steer VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ steers into nand_out
xm5 nand_out DN s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, DN on top, so UP and DN load alike
xm6 s2 UP steer VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack
xm7 nand_out UP p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
xm8 nand_out DN p1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
xm9 p1 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starve, half the bias diode
xm10 and_out nand_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses the ramp
xm11 and_out nand_out VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ senses the ramp

* delay inverter
xm12 delay_out and_out steer VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ steers into delay_out
xm13 delay_out and_out p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
xm14 p2 VSP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starve, half the bias diode

* reset drivers
xm15 rst delay_out VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ senses the ramp, drives both flip-flops
xm16 rst delay_out VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ senses the ramp, drives both flip-flops
xm17 rst_b rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master reset, after rst
xm18 rst_b rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master reset, after rst

* bias decoupling
xc1 VSN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds VSN against the steering kicks
xc2 VSP VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, holds VSP against the steering kicks

* wire loads
cwire_steer steer VSS 2f
cwire_nand_out nand_out VSS 2f
cwire_and_out and_out VSS 2f
cwire_delay_out delay_out VSS 2f
cwire_rst rst VSS 3f
cwire_rst_b rst_b VSS 3f
.ends padtrac_pfd
