iso_nmos: small-signal capacitance of the isolated p-well (S) and of the n-ring (NW), schematic with the kit's isolbox
* What Magic's extraction leaves out: the isolbox's two junctions (p-well/n-ring and n-ring/substrate).
* S biased at 1.8 V (the VCM follower source, DR-4), NW at AVDD, D = G = S so that the NMOS is off and
* its channel adds little; the AC current into S (NW) over 2 pi f gives the capacitance at that node.
Xdut d g s nw 0 iso_nmos
Vs  sx 0 dc 1.8 ac 0
Rs  sx s 1
Rd  s d 1
Rg  s g 1
Vnw nwx 0 dc {vdd} ac 0
Rnw nwx nw 1
.control
alter vs acmag = 1
ac lin 1 1e6 1e6
let cs = imag(i(vs)) / (-2 * pi * 1e6)
let cs_ff = cs * 1e15
echo "cs_ff = $&cs_ff"
alter vs acmag = 0
alter vnw acmag = 1
ac lin 1 1e6 1e6
let cnw = imag(i(vnw)) / (-2 * pi * 1e6)
let cnw_ff = cnw * 1e15
echo "cnw_ff = $&cnw_ff"
.endc
.end
