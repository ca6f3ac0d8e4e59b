* PTAT reference

.subckt ptat_ref vdda vss en ref_ok vbp vbpc vcmi vcmo

* core mirror, unit source and cascode, 1 uA a branch
XMP1 c1 vbp vdda vdda sg13_hv_pmos w=2u l=4u
XMC1 n1 vbpc c1 vdda sg13_hv_pmos w=2u l=1u
XMP2 c2 vbp vdda vdda sg13_hv_pmos w=2u l=4u
XMC2 vbp vbpc c2 vdda sg13_hv_pmos w=2u l=1u

* NMOS pair, 8u/16u for a small offset and channel-length modulation
* MN2's drain follows vdda, so a shorter pair moves the current by 1.8 % from 3.0 V to 3.6 V.
XMN1 n1 n1 q1 vss sg13_hv_nmos w=8u l=16u
XMN2 vbp n1 e2 vss sg13_hv_nmos w=8u l=16u

* dVBE/R, 54 kOhm sets 1 uA at 25 C
XR1 e2 q8 vss rppd w=1u l=214u

* 1:8 pair, separate Nx=1 instances so each draws its own mismatch
XQ1 q1 q1 vss vss npn13G2 Nx=1 selft=0
XQ8a q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8b q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8c q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8d q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8e q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8f q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8g q8 q8 vss vss npn13G2 Nx=1 selft=0
XQ8h q8 q8 vss vss npn13G2 Nx=1 selft=0

* cascode gate leg, a copy of MN1 sinks 1 uA from a long PMOS diode
* The 1u/10u diode puts vbpc about 1.5 V below vdda, which leaves the unit source 0.36 V or more and the cascode 0.33 V or more at every corner.
XMN3 vbpc n1 q3 vss sg13_hv_nmos w=8u l=16u
XQ3 q3 q3 vss vss npn13G2 Nx=1 selft=0
XMPD vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=10u

* vcmi leg, unit current into 235 kOhm and a diode gives 0.84 to 0.93 V
XMP4 c4 vbp vdda vdda sg13_hv_pmos w=2u l=4u
XMC4 vcmi vbpc c4 vdda sg13_hv_pmos w=2u l=1u
XR4 vcmi q4 vss rppd w=0.5u l=450u
XQ4 q4 q4 vss vss npn13G2 Nx=1 selft=0

* vcmo divider, 0.6 uA, its bottom diode also biases the start-up sink
* The enable switch sits at the top, because a bottom switch would let the divider current leak into x while en is low.
XMPE dt enb vdda vdda sg13_hv_pmos w=1u l=0.5u
XR5 dt vcmo vss rhigh w=0.5u l=900u
XR6 vcmo ny vss rhigh w=0.5u l=470u
XMNY ny ny vss vss sg13_hv_nmos w=2u l=4u

* start-up sense, a cascoded unit against a quarter of the divider current
* x rises once the loop carries more than about 0.15 uA through its cascodes.
XMS cs vbp vdda vdda sg13_hv_pmos w=2u l=4u
XMSC x vbpc cs vdda sg13_hv_pmos w=2u l=1u
XMNX x ny vss vss sg13_hv_nmos w=0.5u l=4u
XMNXD x enb vss vss sg13_hv_nmos w=1u l=0.5u

* supply divider, 36 units of 0.74 MOhm, 124 nA at 3.3 V
* vdda is good once the tap passes vcmi, so the rising threshold is 3 vcmi (2.7 V at tt). The top unit is shorted while good, which lowers the falling threshold by a twelfth of vcmi.
XRH1 dt h1 vss rhigh w=0.5u l=250u
XRT h1 tap vss rhigh w=0.5u l=5750u
XRB tap vss vss rhigh w=0.5u l=3000u
XMH dt lowv h1 vdda sg13_hv_pmos w=1u l=0.5u

* supply comparator, PMOS pair on its own well, 1/40 unit tail
XMCT ct vbp vdda vdda sg13_hv_pmos w=0.5u l=40u
XMCA dm tap ct ct sg13_hv_pmos w=4u l=2u
XMCB co vcmi ct ct sg13_hv_pmos w=4u l=2u
XMCD dm dm vss vss sg13_hv_nmos w=2u l=4u
XMCM co dm vss vss sg13_hv_nmos w=2u l=4u

* second stage, lowv high while vdda is low
* A low tap steers the whole tail into the diode side, so lowv defaults high whenever the loop runs, even with the tail starved at low vdda.
* vcmi lags the loop by tens of microseconds while its 4 pF charges, and a low vcmi would pass any tap. MCV, a weak device on vcmi, keeps lowv high until vcmi is near 0.7 V.
XMCL lowv vbp vdda vdda sg13_hv_pmos w=0.5u l=40u
XMCN lowv co nv vss sg13_hv_nmos w=2u l=2u
XMCV nv vcmi vss vss sg13_hv_nmos w=0.5u l=8u

* ref_ok, loop running and vdda good
XMI1P xb x vdda vdda sg13_hv_pmos w=1u l=1u
XMI1N xb x vss vss sg13_hv_nmos w=1u l=1u
XMO1P no xb vdda vdda sg13_hv_pmos w=2u l=0.5u
XMO2P ref_ok lowv no vdda sg13_hv_pmos w=2u l=0.5u
XMO1N ref_ok xb vss vss sg13_hv_nmos w=1u l=0.5u
XMO2N ref_ok lowv vss vss sg13_hv_nmos w=1u l=0.5u

* injector, a long PMOS feeds a few uA into n1 while x is low
* It drives n1 rather than vbp, because n1 also makes vbpc, and a loop started from vbp can stall with its cascodes off.
XMST si x vdda vdda sg13_hv_pmos w=0.5u l=10u
XMSE n1 enb si vdda sg13_hv_pmos w=1u l=0.5u

* enable, bias gates and lowv to vdda and n1 to vss while en is low
XMENP enb en vdda vdda sg13_hv_pmos w=1u l=0.5u
XMENN enb en vss vss sg13_hv_nmos w=1u l=0.5u
XMUP1 vbp en vdda vdda sg13_hv_pmos w=1u l=0.5u
XMUP2 vbpc en vdda vdda sg13_hv_pmos w=1u l=0.5u
XMUP3 lowv en vdda vdda sg13_hv_pmos w=0.5u l=2u
XMDN n1 enb vss vss sg13_hv_nmos w=1u l=0.5u

* common-mode outputs to vss while en is low
* With the loop off, vcmi and vcmo hang on a diode and a divider that carry no current, and the
* switches of both integrators spread them over most of the core, so the operating point found
* no solution with en low.
XMDI vcmi enb vss vss sg13_hv_nmos w=1u l=0.5u
XMDO vcmo enb vss vss sg13_hv_nmos w=1u l=0.5u

* decoupling, 1 pF on the bias gates to vdda so that they ride on supply ripple
XCBP vbp vdda cap_cmim w=26u l=26u
XCBPC vbpc vdda cap_cmim w=26u l=26u

* decoupling of the common-mode outputs, 4 pF each, vcmo split between the rails
XCMI vcmi vss cap_cmim w=52u l=52u
XCMOL vcmo vss cap_cmim w=37u l=37u
XCMOH vcmo vdda cap_cmim w=37u l=37u

.ends ptat_ref
