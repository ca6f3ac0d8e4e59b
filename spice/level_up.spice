* Level shifter, vddd to vdda

.subckt level_up vdda vss in inb out outb

* pull-downs driven by the logic's true and complement outputs
* 4u against the 0.5u loads wins with 1.08 V of gate drive at -40 C, and the loads still give
* the rising side an edge of a few ns.
xpullb outb in vss vss sg13_hv_nmos w=4u l=0.45u
xpull out inb vss vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads, no current once the pair has switched
xloadb outb out vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xload out outb vdda vdda sg13_hv_pmos w=0.5u l=0.45u

.ends level_up
