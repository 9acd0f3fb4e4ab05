.subckt padtrac_pad_load PAD VDD VSS
cpad PAD VSS 2p
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=100 perim=40
xesdn VSS PAD sky130_fd_pr__diode_pw2nd_05v5_esd area=100 perim=40
.ends padtrac_pad_load
