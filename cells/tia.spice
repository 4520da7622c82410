.subckt tia inp inn outp outn fbp fbn vcmfb vbp vbpc pd avdd vss
Xcore inp inn outp outn fbp fbn d1p d1n tail vss tia_core
Xloads outp outn d1p d1n tail vcmfb vbp vbpc pd avdd vss tia_loads
.ends tia
