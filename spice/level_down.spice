* Level shifter, vdda to vddd

.subckt level_down vddd vss in out

* hv inverter powered from vddd, since its gate sees vdda
* Wide PMOS, because it has only vddd of gate drive. out is the complement of in.
xinn out in vss vss sg13_hv_nmos w=0.5u l=0.45u
xinp out in vddd vddd sg13_hv_pmos w=2u l=0.45u

.ends level_down
