.subckt padtrac_pad_load PAD VDD VSS
cpad PAD VSS 2p
xesdp PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=200 perim=60
xesdn VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=200 perim=60
.ends padtrac_pad_load
