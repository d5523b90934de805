trimref ladder ratio Vbig/Vs when loaded by 2 Rin

* supply and virtual-ground level
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}

* big taps loaded by the Rin pair
XREFB vdd 0 vdd bigp bign sp1 sn1 nilsa_trimref
XRBP bigp cm 0 rppd w=1u l=1946u b=0
XRBN bign cm 0 rppd w=1u l=1946u b=0

* small taps loaded by the Rin pair, in a second copy, since only one pair is loaded at a time
XREFS vdd 0 vdd bp2 bn2 smallp smalln nilsa_trimref
XRSP smallp cm 0 rppd w=1u l=1946u b=0
XRSN smalln cm 0 rppd w=1u l=1946u b=0

.control
set num_threads=1
op
let vbig = v(bigp) - v(bign)
let vsmall = v(smallp) - v(smalln)
let ratio = vbig/vsmall
* error against the design ratio of 35
let ratio_error_pct = abs(ratio/35 - 1)*100
let vbig_v = vbig
let vsmall_mv = vsmall*1e3
* supply current of one ladder, the two copies draw alike
let ladder_ua = -i(vdd)/2*1e6
echo "vbig_v = $&vbig_v"
echo "vsmall_mv = $&vsmall_mv"
echo "ladder_ua = $&ladder_ua"
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
