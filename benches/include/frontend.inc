* PHOTODIODE AND DUMMY
Cdiode inp vpd 5p
Cdummy inn vpd 5p

* REFERENCE
* 10 uA sunk from ibias by a bench source of 50 MOhm output resistance
Iref ibias 0 10u
Rref ibias 0 50Meg

* NEXT STAGE
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p
