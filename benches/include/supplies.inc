* SUPPLIES
* vpd is the photodiode return, a bench supply apart from avdd, so that the photocurrent stays
* out of the avdd current.
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 0.5
Cavdd avdd 0 1n
Vdvdd dvdd_source 0 {vddd}
Rdvdd dvdd_source dvdd 0.5
Cdvdd dvdd 0 1n
Vpd vpd_source 0 {vdd}
Rpd vpd_source vpd 100
Cpd vpd 0 100p
