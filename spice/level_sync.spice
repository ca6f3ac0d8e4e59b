* Clocked level shifter, vddd to vdda

.subckt level_sync vddd vdda vss in retime out outb

* complement of in at vdda, as in level_up
* With vddd absent inb stays high, so the next open window takes the latch low.
xinvn inb in vss vss sg13_hv_nmos w=1u l=0.45u
xinvp inb in vdda vdda sg13_hv_pmos w=0.3u l=6u

* write stacks, open only while retime is high
* The retime devices sit on the output side. The logic changes in about a nanosecond before
* the top plates open, and with the input devices on the outputs their gate overlap kicked
* the weakly held dem lines, which moved the sampled dVBE by 0.26 mV in dem_step at tt. Each
* side has its own stack, since a shared tail let a rising input join the two outputs for a
* moment.
xsetw outb retime setm vss sg13_hv_nmos w=2u l=0.45u
xsetn setm in vss vss sg13_hv_nmos w=2u l=0.45u
xclrw out retime clrm vss sg13_hv_nmos w=1u l=0.45u
xclrn clrm inb vss vss sg13_hv_nmos w=1u l=0.45u

* cross-coupled loads of about 5 uA, weak enough that the write stack wins with vddd of gate
* drive and that a restarted step cannot flip the pair
* The low side floats while retime is low. Every window rewrites it, and its leakage
* moves it by well under a millivolt in one half clock.
xloadn outb out vdda vdda sg13_hv_pmos w=0.3u l=6u
xloadp out outb vdda vdda sg13_hv_pmos w=0.3u l=6u

.ends level_sync
