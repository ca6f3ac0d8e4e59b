* Front end

.subckt frontend vdda vss vbp vbpc chop chopb dem0 dem1 dem2 dem3 dem4 dem5 dem6 dem7 dem8 demb0 demb1 demb2 demb3 demb4 demb5 demb6 demb7 demb8 vbe0 vbe1

* two equal sources, two units and their cascode, 2 uA each
* The integrator draws about 0.5 pC from vbe0 at every phase start (Cfb times VBE0 on two sets),
* and at 1 uA the single device needed over 2 us to recover at -40 C. Twice the current into
* Nx=2 devices keeps the current density, and so VBE, while halving the recovery.
XMPA ca vbp vdda vdda sg13_hv_pmos w=4u l=4u
XMCA da vbpc ca vdda sg13_hv_pmos w=4u l=1u
XMPB cb vbp vdda vdda sg13_hv_pmos w=4u l=4u
XMCB db vbpc cb vdda sg13_hv_pmos w=4u l=1u

* chopper, chop low sends source A to the single device
* Minimum-size NMOS, since the buses sit below 0.8 V and a gate at vdda leaves them kilohms at most.
XCA0 da chopb fs vss sg13_hv_nmos w=1u l=0.5u
XCA1 da chop fg vss sg13_hv_nmos w=1u l=0.5u
XCB0 db chopb fg vss sg13_hv_nmos w=1u l=0.5u
XCB1 db chop fs vss sg13_hv_nmos w=1u l=0.5u

* force and sense switches of each device
* Force switches carry the current, so their drop stays out of vbe0 and vbe1. Sense switches carry only the
* sampling charge, and their few kilohms are small beside the 26 kOhm of a diode at 1 uA.
XF0s b0 dem0 fs vss sg13_hv_nmos w=1u l=0.5u
XF0g b0 demb0 fg vss sg13_hv_nmos w=1u l=0.5u
XS0s b0 dem0 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS0g b0 demb0 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF1s b1 dem1 fs vss sg13_hv_nmos w=1u l=0.5u
XF1g b1 demb1 fg vss sg13_hv_nmos w=1u l=0.5u
XS1s b1 dem1 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS1g b1 demb1 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF2s b2 dem2 fs vss sg13_hv_nmos w=1u l=0.5u
XF2g b2 demb2 fg vss sg13_hv_nmos w=1u l=0.5u
XS2s b2 dem2 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS2g b2 demb2 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF3s b3 dem3 fs vss sg13_hv_nmos w=1u l=0.5u
XF3g b3 demb3 fg vss sg13_hv_nmos w=1u l=0.5u
XS3s b3 dem3 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS3g b3 demb3 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF4s b4 dem4 fs vss sg13_hv_nmos w=1u l=0.5u
XF4g b4 demb4 fg vss sg13_hv_nmos w=1u l=0.5u
XS4s b4 dem4 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS4g b4 demb4 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF5s b5 dem5 fs vss sg13_hv_nmos w=1u l=0.5u
XF5g b5 demb5 fg vss sg13_hv_nmos w=1u l=0.5u
XS5s b5 dem5 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS5g b5 demb5 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF6s b6 dem6 fs vss sg13_hv_nmos w=1u l=0.5u
XF6g b6 demb6 fg vss sg13_hv_nmos w=1u l=0.5u
XS6s b6 dem6 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS6g b6 demb6 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF7s b7 dem7 fs vss sg13_hv_nmos w=1u l=0.5u
XF7g b7 demb7 fg vss sg13_hv_nmos w=1u l=0.5u
XS7s b7 dem7 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS7g b7 demb7 vbe1 vss sg13_hv_nmos w=1u l=0.5u
XF8s b8 dem8 fs vss sg13_hv_nmos w=1u l=0.5u
XF8g b8 demb8 fg vss sg13_hv_nmos w=1u l=0.5u
XS8s b8 dem8 vbe0 vss sg13_hv_nmos w=1u l=0.5u
XS8g b8 demb8 vbe1 vss sg13_hv_nmos w=1u l=0.5u

* nine bipolars of two emitters, separate instances so each draws its own mismatch
XQ0 b0 b0 vss vss npn13G2 Nx=2 selft=0
XQ1 b1 b1 vss vss npn13G2 Nx=2 selft=0
XQ2 b2 b2 vss vss npn13G2 Nx=2 selft=0
XQ3 b3 b3 vss vss npn13G2 Nx=2 selft=0
XQ4 b4 b4 vss vss npn13G2 Nx=2 selft=0
XQ5 b5 b5 vss vss npn13G2 Nx=2 selft=0
XQ6 b6 b6 vss vss npn13G2 Nx=2 selft=0
XQ7 b7 b7 vss vss npn13G2 Nx=2 selft=0
XQ8 b8 b8 vss vss npn13G2 Nx=2 selft=0

.ends frontend
