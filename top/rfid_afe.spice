.subckt rfid_afe LA LB VRECT VDD MOD TX_EN TXD RST_N DOUT CLK ETU VSS
Xrect LA LB VRECT VSS rectifier
Xcore LA LB VRECT VDD MODX RST_N DOUT CLK VSS afe_core
Xdig CLK RST_N TX_EN TXD MOD MODX ETU VDD VSS afe_digital
.ends rfid_afe

* everything the rectifier feeds, apart so that a bench can read its supply current
.subckt afe_core LA LB VRECT VDD MODX RST_N DOUT CLK VSS

* coil side
Xlim LA LB VRECT VREF IB_LIM ISENSE VSS limiter
Xmod LA LB VRECT VDD MODX VSS load_mod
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

* the answer logic on the rail, apart so that a bench can read its supply current
* the logic's view (co-simulated netlist or the kit's transistor cells) is included by the bench
.subckt afe_digital CLK RST_N TX_EN TXD MOD MODX ETU VDD VSS
Xlogic CLK RST_N TX_EN TXD MOD MODXL ETU VDD VSS answer

* buf_2 drives the load switches' level shifter and, later, the limiter's set point
XbufM MODX MODXL VDD VSS sg13g2_buf_2

* wire loads: the clock runs the width of the logic's placement, MODX back to the coil side
XwC CLK VSS cparasitic c=20f
XwM MODX VSS cparasitic c=30f
XwL MODXL VSS cparasitic c=3f
XwE ETU VSS cparasitic c=5f
.ends afe_digital
