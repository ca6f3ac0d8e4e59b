# phase_gen: kicks on vbp from the timer sources

The timer current sources of phase_gen were first the kit's unit (2u/4u PMOS on vbp, as in ptat_ref). Between ramps a source carries no current and its drain rises to vdda. When its switch closes, the drain falls by about 2 V and the channel charge of the 8 um² gate moves, which pulled vbp down by 5 mV at every gap in a scratch deck at tt with ptat_ref alone on vbp (1 pF of decoupling). The front end's sources share vbp, so each gap would move the VBE lines early in the phase.

The sources are now 0.5u/1u, the same W/L with a sixteenth of the gate area. The dip fell to 0.4 mV in the same deck. The delays are set by the ramp capacitors, so the extra mismatch of the short devices only moves the gap, which has wide limits.
