.subckt padtrac_padres OUT_INT OUT VSS
xr1 OUT_INT OUT VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 101 ohm at tt, widest standard width for the pad's esd current
.ends padtrac_padres
