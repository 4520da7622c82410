* a time point cut short, so the values no longer pair up
Idata vpd inp pwl(
+ 0 0
+ 4e-06 0
+ 4.375000e-06 0
+ 4.385000e-06 2e-6
+ 4.49000
+ 4.500000e-06 0
+ )
