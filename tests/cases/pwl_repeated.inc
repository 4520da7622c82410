* a pulse in slot 3 followed by one in slot 0, with the shared zero point written twice
Idata vpd inp pwl(
+ 0 0
+ 4e-06 0
+ 4.375000e-06 0
+ 4.385000e-06 2e-6
+ 4.490000e-06 2e-6
+ 4.500000e-06 0
+ 4.500000e-06 0
+ 4.510000e-06 2e-6
+ 4.615000e-06 2e-6
+ 4.625000e-06 0
+ )
