* Clocked level shifter, vddd to vdda

.subckt level_sync vdda vss set clr out outb

* writes, from the logic's set and clear lines
* The logic gates both lines with win, so they can only rise in the window that phase_gen
* opens at the second instant after the rising clock edge.
xset outb set vss vss sg13_hv_nmos w=1u l=0.45u
xclr out clr vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled loads; the low side floats between windows
xloadb outb out vdda vdda sg13_hv_pmos w=0.3u l=4u
xload out outb vdda vdda sg13_hv_pmos w=0.3u l=4u

.ends level_sync
