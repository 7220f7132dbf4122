.subckt azotick VDD VDDD VSS OUT

xcore VDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL core
xosc VDD VDDD VSS VH VL ICHG IDIS ITAILH ITAILL ILOADH ILOADL Q relaxosc
xbuf VDDD VSS Q OUT outbuf

* routes from the core to the oscillator, about 150 um each
xcw1 VH VSS cparasitic c=15f
xcw2 VL VSS cparasitic c=15f
xcw3 ICHG VSS cparasitic c=15f
xcw4 IDIS VSS cparasitic c=15f
xcw5 ITAILH VSS cparasitic c=15f
xcw6 ITAILL VSS cparasitic c=15f
xcw7 ILOADH VSS cparasitic c=15f
xcw8 ILOADL VSS cparasitic c=15f
xcw9 Q VSS cparasitic c=5f

.ends azotick
