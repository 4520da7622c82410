* ENABLE
* en held high through the host's 200 Ohm
Venable enable_source 0 {vddd}
Renable enable_source en 200
