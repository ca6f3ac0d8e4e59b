* Level shifter, vddd to vdda

.subckt level_up vddd vdda vss in out outb

* pull outb low while in is high
* 2u because the gate sees only vddd (1.08 V at the slow corner)
xpullb outb in vss vss sg13_hv_nmos w=2u l=0.45u

* pull out low through in while in is low
* Its gate sits at vddd, so it turns off by itself once in rises, and the logic's
* buffer sinks the pull-up current on the other side. This saves the vddd inverter.
xpull out vddd in vss sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads, a third of the pull-downs at the slow corner
xloadb outb out vdda vdda sg13_hv_pmos w=0.5u l=2u
xload out outb vdda vdda sg13_hv_pmos w=0.5u l=1u

* keep out low while outb is high
xkeep out outb vss vss sg13_hv_nmos w=0.5u l=0.45u

* default outb high when vddd is absent
* With vddd at 0 both pull-downs are off. This long PMOS (about 0.5 uA, drawn only
* while in is high) then lifts outb, and the keeper takes out low.
xdefault outb vddd vdda vdda sg13_hv_pmos w=0.3u l=20u

.ends level_up
