* Clocked level shifter, vddd to vdda

.subckt level_sync vddd vdda vss in retime out outb

* sample in while retime is high
* The sampled node holds the logic level through the rest of the clock. It sits at the
* input's own level between updates, so the pass device leaks nothing.
xpass in retime sampled vss sg13_hv_nmos w=2u l=0.45u

* shifter on the sampled level, as level_up
xpullb outb sampled vss vss sg13_hv_nmos w=2u l=0.45u
xpull out vddd sampled vss sg13_hv_nmos w=2u l=0.45u
xloadb outb out vdda vdda sg13_hv_pmos w=0.5u l=4u
xload out outb vdda vdda sg13_hv_pmos w=0.5u l=4u
xkeep out outb vss vss sg13_hv_nmos w=0.5u l=0.45u

* default outb high when vddd is absent (about 0.5 uA while in is high)
xdefault outb vddd vdda vdda sg13_hv_pmos w=0.3u l=20u

.ends level_sync
