* the answer logic's output path while TX_EN is low, as the kit's transistor cells: MODX is MOD through the
* logic's output multiplexer and ETU is low. The chain, load_mod, the model's front end and the quiescent
* bench hold TX_EN low throughout, and this path is all of the logic that acts there.
.subckt answer CLK RST_N TX_EN TXD MOD MODX ETU VDD VSS
XtieL LOW VDD VSS sg13g2_tielo
Xmux MODX MOD LOW TX_EN VDD VSS sg13g2_mux2_1
XandE ETU TX_EN LOW VDD VSS sg13g2_and2_1
XwC CLK VSS cparasitic c=10f
.ends answer
