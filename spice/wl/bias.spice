* Estimated wire loads of bias, until it is drawn: each reference current runs to its buffer in one
* of the halves, about 500 um: 50 fF (a DC line; it only slows the bias's start-up).
.subckt wl_bias VSS IB1 IB2 IB3 IB4 IB5 IB6 IB7
x1 IB1 VSS cparasitic c=50f
x2 IB2 VSS cparasitic c=50f
x3 IB3 VSS cparasitic c=50f
x4 IB4 VSS cparasitic c=50f
x5 IB5 VSS cparasitic c=50f
x6 IB6 VSS cparasitic c=50f
* IB7 runs to vref beside the bias block
x7 IB7 VSS cparasitic c=10f
.ends wl_bias
