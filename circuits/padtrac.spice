.subckt padtrac REF DIV IREF TEST_UP TEST_DN OUT TEST VDD VSS
xpfd REF DIV up dn vsp vsn VDD VSS padtrac_pfd
xmux TEST_UP TEST_DN tup tdn TEST run rd_up rd_dn VDD VSS padtrac_testmux
xcore up dn run rd_up rd_dn IREF out_int tup tdn vsp vsn VDD VSS padtrac_core
xres out_int OUT VSS padtrac_padres

* estimated wire loads between the blocks
cwup up VSS 10f
cwdn dn VSS 10f
cwrun run VSS 15f
cwrdu rd_up VSS 15f
cwrdd rd_dn VSS 15f
cwvsp vsp VSS 10f
cwvsn vsn VSS 10f
cwtup tup VSS 20f
cwtdn tdn VSS 20f
cwout out_int VSS 30f
.ends padtrac
