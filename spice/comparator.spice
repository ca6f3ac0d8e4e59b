* StrongARM comparator with SR latch

.subckt comparator vdda vss en v1p v1n v2p v2n strobe d db

* tail switch, on while strobe is high
xtail tail strobe vss vss sg13_hv_nmos w=2u l=0.45u

* summing input pairs, equal so the decision is on v1 + v2
* 4u x 1u keeps the offset of each pair near 3 mV (1 sigma)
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

* hold d low while en is low, which the phases expect
* The strobe is low then, so this PMOS only has to overpower the keeper.
xoff db en vdda vdda sg13_hv_pmos w=3u l=0.45u

.ends comparator
