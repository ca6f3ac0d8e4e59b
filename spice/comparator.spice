* StrongARM comparator with SR latch

.subckt comparator vdda vss en rstb v1p v1n v2p v2n strobe d db ready

* tail switch, on while strobe is high and the integrators run
* The rst device keeps the stage still through the wait and clock 0, where the
* completion is forced and a strobe of reset integrators would only cost time points.
xtail tail strobe tailr vss sg13_hv_nmos w=4u l=0.45u
xtailr tailr rstb vss vss sg13_hv_nmos w=4u l=0.45u

* summing input pairs, equal so the decision is on v1 + v2
* 4u x 1u keeps the offset of each pair near 3 mV (1 sigma). The balanced inputs of reset
* integrators in the first gap after rst may leave the latch undecided; phase_gen's fallback
* then ends that gap, and d keeps the 0 that rst left in the SR latch.
xin1p left v1p tail vss sg13_hv_nmos w=4u l=1u
xin2p left v2p tail vss sg13_hv_nmos w=4u l=1u
xin1n right v1n tail vss sg13_hv_nmos w=4u l=1u
xin2n right v2n tail vss sg13_hv_nmos w=4u l=1u

* regenerative latch
xlatnp outp outn left vss sg13_hv_nmos w=1u l=0.45u
xlatnn outn outp right vss sg13_hv_nmos w=1u l=0.45u
xlatpp outp outn vdda vdda sg13_hv_pmos w=1u l=0.45u
xlatpn outn outp vdda vdda sg13_hv_pmos w=1u l=0.45u

* precharge while strobe is low
xrstop outp strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrston outn strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrstlp left strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xrstln right strobe vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* buffer both outputs
* A NAND latch hung straight on outp and outn loads them unequally by the
* state it holds, which showed as a hysteresis of several mV. The inverters
* give both sides the same load whatever d is.
xbufpn setb outp vss vss sg13_hv_nmos w=0.5u l=0.45u
xbufpp setb outp vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xbufnn clrb outn vss vss sg13_hv_nmos w=0.5u l=0.45u
xbufnp clrb outn vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* ratioed SR latch, set and clear devices overpower the keeper
xsetn db setb vss vss sg13_hv_nmos w=1u l=0.45u
xclrn d clrb vss vss sg13_hv_nmos w=1u l=0.45u
xkeepdn d db vss vss sg13_hv_nmos w=0.5u l=0.45u
xkeepdp d db vdda vdda sg13_hv_pmos w=1u l=0.45u
xkeepbn db d vss vss sg13_hv_nmos w=0.5u l=0.45u
xkeepbp db d vdda vdda sg13_hv_pmos w=1u l=0.45u

* hold d low while en is low or rst is high
* The stage does not evaluate then, so these PMOS only have to overpower the keeper.
xoff db en vdda vdda sg13_hv_pmos w=3u l=0.45u
xrst db rstb vdda vdda sg13_hv_pmos w=3u l=0.45u

* completion, both outputs apart, pulls ready low
* ready is the foot of phase_gen's phase latch, which also forces it during rst.
xdonep ready setb donepm vss sg13_hv_nmos w=2u l=0.45u
xdonepn donepm outn vss vss sg13_hv_nmos w=2u l=0.45u
xdonen ready clrb donenm vss sg13_hv_nmos w=2u l=0.45u
xdonenp donenm outp vss vss sg13_hv_nmos w=2u l=0.45u

.ends comparator
