.include circuits/padtrac_pump.spice
.include circuits/padtrac_bias.spice

.subckt padtrac_core UP DN RUN RD_UP RD_DN IREF OUT_INT TUP TDN VSP VSN VDD VSS
xpump UP DN RUN RD_UP RD_DN OUT_INT dump TUP TDN vbp vbn vcp vcn VDD VSS padtrac_pump
xbias IREF vbp vbn vcp vcn VSP VSN dump VDD VSS padtrac_bias
.ends padtrac_core
