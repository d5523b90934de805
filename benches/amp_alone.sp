amp_alone integrator amplifier open-loop gain with ideal loads

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 {vdd/2}
IBIAS vdd iamp 1u

* differential drive through the source impedance
VIP sp cm dc 0 ac 0.5
VIN sn cm dc 0 ac -0.5
RSP sp spr 1k
RSN sn snr 1k

* differential DC servo, pole near 0.2 nHz, so the loop is open at 1 Hz
* The servo's time constant is 1 kohm times 1 MF, so the gmin that ngspice steps in cannot open it.
EDIF dd 0 outp outn 1
RSV dd lf 1k
CSV lf 0 1meg
EIP ainp spr lf 0 -0.5
EIN ainn snr lf 0 0.5

* amplifier with its CMFB sense on its own outputs
XAMP vdd 0 ainp ainn outp outn outp outn iamp nilsa_amp

* integrator and passive section stand-ins
CIP outp lp 6p
RLP lp cm 140k
CIN outn ln 6p
RLN ln cm 140k
CGP outp 0 2p
CGN outn 0 2p

.control
set num_threads=1

* output common mode at the operating point
op
let out_cm = (v(outp) + v(outn))/2
echo "out_cm_v = $&out_cm"

* open-loop gain
ac dec 20 0.1 100meg
let gain = vdb(outp, outn) - vdb(ainp, ainn)
meas ac gain_1hz find gain at=1
echo "dc_gain_db = $&gain_1hz"
.endc
.end
