* integrator1: chopped first integrator

* transmission gate
.subckt integrator1_tg a b on onb vdda vss
* 4u/8u keeps the gate near 5 kOhm at mid-rail and 3.0 V
xmn a on b vss sg13_hv_nmos w=4u l=0.45u
xmp a onb b vdda sg13_hv_pmos w=8u l=0.45u
.ends integrator1_tg

* chopper drive: the input switches open on the chop1 edge itself, the output gates follow
* two slow inverters later, and the new input switches close only after that
.subckt integrator1_chopdrive vdda vss chop1 chop1b incross instraight outdelayb outdelay

* slow inverters, about 4 ns each
xmpd1 outdelayb chop1 vdda vdda sg13_hv_pmos w=2u l=2u
xmnd1 outdelayb chop1 vss vss sg13_hv_nmos w=1u l=2u
xmpd2 outdelay outdelayb vdda vdda sg13_hv_pmos w=2u l=2u
xmnd2 outdelay outdelayb vss vss sg13_hv_nmos w=1u l=2u

* incross = chop1 and outdelay
* The pull-up passes outdelay rather than sitting in a series stack from vdda, so no node
* is left between two open devices while chop1 is held low.
xmp1 incross chop1b outdelay vdda sg13_hv_pmos w=2u l=0.45u
xmn1 incross chop1b vss vss sg13_hv_nmos w=1u l=0.45u
xmn2 incross outdelayb vss vss sg13_hv_nmos w=1u l=0.45u

* instraight = chop1b and outdelayb
xmp3 instraight chop1 outdelayb vdda sg13_hv_pmos w=2u l=0.45u
xmn3 instraight chop1 vss vss sg13_hv_nmos w=1u l=0.45u
xmn4 instraight outdelay vss vss sg13_hv_nmos w=1u l=0.45u
.ends integrator1_chopdrive

* folded-cascode OTA, its sinks driven by the CMFB through ctrl
.subckt integrator1_ota vdda vss vbp vbpc inp inn outp outn ctrl vbn

* tail, eight units
xmtail tail1 vbp vdda vdda sg13_hv_pmos w=16u l=4u
xmtailc tail vbpc tail1 vdda sg13_hv_pmos w=16u l=1u

* input pair, bulk on tail to save headroom; wide for weak inversion, gm near 64 uS
xminp foldp inp tail tail sg13_hv_pmos w=40u l=1u
xminn foldn inn tail tail sg13_hv_pmos w=40u l=1u

* folding sinks, 6 uA each at ctrl = vbn (6x the bias diode)
xmsinkp foldp ctrl vss vss sg13_hv_nmos w=12u l=2u
xmsinkn foldn ctrl vss vss sg13_hv_nmos w=12u l=2u

* NMOS cascodes, 2 uA; l=2u for gain at 125 C
xmcasp outp vbnc foldp vss sg13_hv_nmos w=4u l=2u
xmcasn outn vbnc foldn vss sg13_hv_nmos w=4u l=2u

* PMOS loads, two units each
xmtopp topp vbp vdda vdda sg13_hv_pmos w=4u l=4u
xmtoppc outp vbpc topp vdda sg13_hv_pmos w=4u l=1u
xmtopn topn vbp vdda vdda sg13_hv_pmos w=4u l=4u
xmtopnc outn vbpc topn vdda sg13_hv_pmos w=4u l=1u

* NMOS bias, one unit into a 1/6 copy of the sink
xmbn1 bn1 vbp vdda vdda sg13_hv_pmos w=2u l=4u
xmbn1c vbn vbpc bn1 vdda sg13_hv_pmos w=2u l=1u
xmdiode vbn vbn vss vss sg13_hv_nmos w=2u l=2u

* cascode bias, one unit into a weak diode that leaves the sinks 0.3 V
xmbn2 bn2 vbp vdda vdda sg13_hv_pmos w=2u l=4u
xmbn2c vbnc vbpc bn2 vdda sg13_hv_pmos w=2u l=1u
xmdiodec vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=8u

.ends integrator1_ota

* switched-capacitor CMFB
.subckt integrator1_cmfb vdda vss vcmo vbn p1 p1b p2 p2b outp outn ctrl

* sense capacitors
xccp outp ctrl cap_cmim w=8.11u l=8.11u
xccn outn ctrl cap_cmim w=8.11u l=8.11u

* refresh, set A charges in p1 and set B in p2
xcrap crapt crapb cap_cmim w=8.11u l=8.11u
xcran crant cranb cap_cmim w=8.11u l=8.11u
xcrbp crbpt crbpb cap_cmim w=8.11u l=8.11u
xcrbn crbnt crbnb cap_cmim w=8.11u l=8.11u

xmrat1 crapt p1 vcmo vss sg13_hv_nmos w=1u l=0.45u
xmrab1 crapb p1 vbn vss sg13_hv_nmos w=1u l=0.45u
xmrat2 crant p1 vcmo vss sg13_hv_nmos w=1u l=0.45u
xmrab2 cranb p1 vbn vss sg13_hv_nmos w=1u l=0.45u
xrat3 crapt outp p2 p2b vdda vss integrator1_tgs
xrat4 crant outn p2 p2b vdda vss integrator1_tgs
xmrab3 crapb p2 ctrl vss sg13_hv_nmos w=1u l=0.45u
xmrab4 cranb p2 ctrl vss sg13_hv_nmos w=1u l=0.45u

xmrbt1 crbpt p2 vcmo vss sg13_hv_nmos w=1u l=0.45u
xmrbb1 crbpb p2 vbn vss sg13_hv_nmos w=1u l=0.45u
xmrbt2 crbnt p2 vcmo vss sg13_hv_nmos w=1u l=0.45u
xmrbb2 crbnb p2 vbn vss sg13_hv_nmos w=1u l=0.45u
xrbt3 crbpt outp p1 p1b vdda vss integrator1_tgs
xrbt4 crbnt outn p1 p1b vdda vss integrator1_tgs
xmrbb3 crbpb p1 ctrl vss sg13_hv_nmos w=1u l=0.45u
xmrbb4 crbnb p1 ctrl vss sg13_hv_nmos w=1u l=0.45u
.ends integrator1_cmfb

* small transmission gate for the CMFB
.subckt integrator1_tgs a b on onb vdda vss
xmn a on b vss sg13_hv_nmos w=1u l=0.45u
xmp a onb b vdda sg13_hv_pmos w=2u l=0.45u
.ends integrator1_tgs

* one sampling set and side: Cs (5 Cu) and Cfb (Cu) with a shared top plate
.subckt integrator1_branch vss vcmi sum vs_sample vs_int vf_sample vf_one vf_zero pse pie ps pi fb nfb
xcs1 top bcs cap_cmim w=15.22u l=15.22u
xcs2 top bcs cap_cmim w=15.22u l=15.22u
xcs3 top bcs cap_cmim w=15.22u l=15.22u
xcs4 top bcs cap_cmim w=15.22u l=15.22u
xcs5 top bcs cap_cmim w=15.22u l=15.22u
xcf top bcf cap_cmim w=15.22u l=15.22u

* top plate, opened first; 1u keeps its charge injection small
xmts top pse vcmi vss sg13_hv_nmos w=1u l=0.45u
xmti top pie sum vss sg13_hv_nmos w=1u l=0.45u

* Cs bottom plate
xmss bcs ps vs_sample vss sg13_hv_nmos w=2u l=0.45u
xmsi bcs pi vs_int vss sg13_hv_nmos w=2u l=0.45u

* Cfb bottom plate, d selects the integrating level
xmfs bcf ps vf_sample vss sg13_hv_nmos w=1u l=0.45u
xmf1 bcf fb vf_one vss sg13_hv_nmos w=1u l=0.45u
xmf0 bcf nfb vf_zero vss sg13_hv_nmos w=1u l=0.45u
.ends integrator1_branch

* everything around the OTA: choppers, capacitors and switches
.subckt integrator1_network vdda vss vcmi vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n gp gn op on incross instraight

* chopper drive
* The OTA inputs must let go of the summing nodes before the output chopper disturbs them.
* Otherwise the gate charge they carry across is a fraction of v1, and v1 grows by about
* 1.5 % at every toggle.
xdrive vdda vss chop1 chop1b incross instraight outdelayb outdelay integrator1_chopdrive

* input chopper
xmcin1 sump instraight gp vss sg13_hv_nmos w=1u l=0.45u
xmcin2 sumn instraight gn vss sg13_hv_nmos w=1u l=0.45u
xmcin3 sump incross gn vss sg13_hv_nmos w=1u l=0.45u
xmcin4 sumn incross gp vss sg13_hv_nmos w=1u l=0.45u

* output chopper
xcout1 op v1p outdelayb outdelay vdda vss integrator1_tg
xcout2 on v1n outdelayb outdelay vdda vss integrator1_tg
xcout3 on v1p outdelay outdelayb vdda vss integrator1_tg
xcout4 op v1n outdelay outdelayb vdda vss integrator1_tg

* integrating capacitors, 3 Cu a side
xcip1 sump v1p cap_cmim w=15.22u l=15.22u
xcip2 sump v1p cap_cmim w=15.22u l=15.22u
xcip3 sump v1p cap_cmim w=15.22u l=15.22u
xcin1 sumn v1n cap_cmim w=15.22u l=15.22u
xcin2 sumn v1n cap_cmim w=15.22u l=15.22u
xcin3 sumn v1n cap_cmim w=15.22u l=15.22u

* reset
* Shorting each CI1 would pull the summing nodes up to vcmo, and the common-mode charge that
* returns when rst falls takes over 2 us to leave. The reset therefore ties both summing nodes
* to vcmi and v1p to v1n, which leaves v1 = 0 with CI1 at its running charge.
xmrstp sump rst vcmi vss sg13_hv_nmos w=1u l=0.45u
xmrstn sumn rst vcmi vss sg13_hv_nmos w=1u l=0.45u
xrsto v1p v1n rst rstb vdda vss integrator1_tg

* vbe lines to vss while p1 and p2 are both high, which happens only with en low
* The front end then carries no current, and the operating point needs a firm level on the
* lines that the sampling switches join.
xmhold1 vbe1 p1 hold vss sg13_hv_nmos w=1u l=0.45u
xmhold2 hold p2 vss vss sg13_hv_nmos w=1u l=0.45u

* set A samples in p2 and integrates in p1; the plus side feeds sumn so that v1 rises with vbe0 - vbe1
xap vss vcmi sumn vbe1 vbe0 vbe0 vss vbe0 p2e p1e p2 p1 fb1 nfb1 integrator1_branch
xan vss vcmi sump vbe0 vbe1 vss vbe0 vss p2e p1e p2 p1 fb1 nfb1 integrator1_branch

* set B samples in p1 and integrates in p2
xbp vss vcmi sumn vbe1 vbe0 vbe0 vss vbe0 p1e p2e p1 p2 fb2 nfb2 integrator1_branch
xbn vss vcmi sump vbe0 vbe1 vss vbe0 vss p1e p2e p1 p2 fb2 nfb2 integrator1_branch
.ends integrator1_network

* The OTA outputs (op, on) are the only nets shared by the OTA, its CMFB and the network, so
* the stability testbench can break both loops there. crossed and straight tell phase_gen that
* the chopper has settled in its new state, so that the next phase starts after it.
.subckt integrator1 vdda vss vbp vbpc vcmi vcmo vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n
+ crossed straight
xota vdda vss vbp vbpc gp gn op on ctrl vbn integrator1_ota
xcmfb vdda vss vcmo vbn p1 p1b p2 p2b op on ctrl integrator1_cmfb
xnetwork vdda vss vcmi vbe0 vbe1 p1 p1b p2 p2b p1e p2e fb1 nfb1 fb2 nfb2 chop1 chop1b rst rstb v1p v1n gp gn op on
+ crossed straight integrator1_network
.ends integrator1
