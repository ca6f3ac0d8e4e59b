* Level shifter, vddd to vdda

.subckt level_up vddd vdda vss in out outb

* hv inverter on the vddd-level input
* An hv PMOS with its gate at vddd still conducts, about 1.7 uA here while in is high, and
* about 5 uA once in falls, which pulls outb to vdda in a few ns. With vddd absent it does
* the same, which leaves out low. A longer PMOS stopped the fast corner of phase_gen_timing
* with a timestep too small at a clock edge.
xpulln outb in vss vss sg13_hv_nmos w=1u l=0.45u
xpullp outb in vdda vdda sg13_hv_pmos w=0.3u l=6u

* output inverter, sized for the rst load of about ten switch gates
xoutn out outb vss vss sg13_hv_nmos w=1u l=0.45u
xoutp out outb vdda vdda sg13_hv_pmos w=2u l=0.45u

.ends level_up
