.subckt tia inp inn outp outn fbp fbn vcmfb vbp vbpc pd avdd vss
Xcore inp inn outp outn fbp fbn d1p d1n tail vss tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd vss tia_loads

* WIRE LOADS
* Routes from the drawn core to the pins and to the loads leaf, which no layout holds yet
Cwinp inp vss 20f
Cwinn inn vss 20f
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwoutp outp vss 15f
Cwoutn outn vss 15f
Cwtail tail vss 10f
.ends tia
