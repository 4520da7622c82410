* PHOTODIODE AND DUMMY
Cdiode inp vpd 5p
Cdummy inn vpd 5p

* REFERENCE
* The host's bias generator: 10 uA from the bench into a cascoded nMOS mirror of the kit. The
* mirror cannot pull ibias below vss, so the pin rests near vss while the reference path is open.
.include benches/include/reference.inc

* NEXT STAGE
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p
