.subckt rfid_afe LA LB VRECT VDD MOD RST_N DOUT CLK VSS
Xrect LA LB VRECT VSS rectifier
Xcore LA LB VRECT VDD MOD RST_N DOUT CLK VSS afe_core
.ends rfid_afe

* everything the rectifier feeds, apart so that a bench can read its supply current
.subckt afe_core LA LB VRECT VDD MOD RST_N DOUT CLK VSS

* coil side
Xlim LA LB VRECT VREF IB_LIM ISENSE VDD DOUT VSS limiter
Xmod LA LB VRECT VDD MOD VSS load_mod

* carrier clock
Xclk LA LB VRECT VDD VSS CLK clock_extract

* bias and reference
Xref VRECT IB_REG IB_LIM IB_DEM IB_POR IB_BG VSS reference
Xbg VRECT IB_BG VREF VSS bandgap

* rail and reset
Xreg VRECT VREF IB_REG VDD VSS regulator
Xpor VDD VRECT VREF IB_POR RST_N VSS por

* data
Xdem VRECT ISENSE VREF VDD IB_DEM RST_N DOUT VSS ask_demod

* wire loads between blocks
XwV VREF VSS cparasitic c=60f
XwI ISENSE VSS cparasitic c=30f
XwB1 IB_REG VSS cparasitic c=20f
XwB2 IB_LIM VSS cparasitic c=20f
XwB3 IB_DEM VSS cparasitic c=20f
XwB4 IB_POR VSS cparasitic c=20f
XwB5 IB_BG VSS cparasitic c=20f
XwD VDD VSS cparasitic c=200f
.ends afe_core
