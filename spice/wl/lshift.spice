* Estimated wire loads of the three lshift outputs, until drawn: CK33 runs to both halves' ncgen
* (about 600 um: 60 fF); SPDQ to the bias, PRSTQ to the four presets (about 400 um: 40 fF).
.subckt wl_lshift VSS CK33 CK33B SPDQ SPDQB PRSTQ PRSTQB
x1 CK33   VSS cparasitic c=60f
x2 CK33B  VSS cparasitic c=20f
x3 SPDQ   VSS cparasitic c=40f
x4 SPDQB  VSS cparasitic c=40f
x5 PRSTQ  VSS cparasitic c=40f
x6 PRSTQB VSS cparasitic c=40f
.ends wl_lshift
