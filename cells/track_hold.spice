* track_hold

.subckt track_hold VINP VINN TRK TRKB HP HN VDD VSS

* local hold driver
* The gate discharges and the NMOS dummies follow TRK through one inverter, so the boosted
* switch opens last and its dummy closes after it.
XDRVN HOLD TRK VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6
XDRVP HOLD TRK VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12

* positive side

* switch, about 9 ohm with the boosted gate at tt
XSWNP VINP GP HP VSS sg13_lv_nmos w=100u l=0.13u ng=20
* PMOS helps the top of the range
XSWPP VINP TRKB HP VDD sg13_lv_pmos w=30u l=0.13u ng=6
* half-size dummies
XDMNP HP HOLD HP VSS sg13_lv_nmos w=50u l=0.13u ng=10
XDMPP HP TRK HP VDD sg13_lv_pmos w=15u l=0.13u ng=3
* linear share of the hold node, small for the tracking time
XCHP HP VSS cap_cmim w=10u l=10u

* boost capacitor, about 0.8 VDD onto GP
XCBP YP XP cap_cmim w=36u l=36u
* recharge to VDD in hold
* The well sits on the boosted top plate, because YP rises above VDD while tracking.
XMYP VDD GP YP YP sg13_lv_pmos w=30u l=0.13u ng=6
* top plate onto the switch gate
XMYGP GP PP YP YP sg13_lv_pmos w=60u l=0.13u ng=12
* bottom plate to the input while tracking
XMXINP VINP GP XP VSS sg13_lv_nmos w=40u l=0.13u ng=8
* bottom plate to ground in hold
XMXP XP HOLD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
* PP follows the bottom plate, so the top-plate switch never sees more than VDD
XMPXAP PP TRK XP VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMPXBP PP GP XP VSS sg13_lv_nmos w=2u l=0.13u
* PP to VDD in hold
XMPUP PP TRK VDD VDD sg13_lv_pmos w=2u l=0.13u
* fast gate discharge sets the hold edge
* The cascode keeps the lower device under VDD while GP is boosted.
XMGCP GP VDD ZP VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMGDP ZP HOLD VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12

* negative side

XSWNN VINN GN HN VSS sg13_lv_nmos w=100u l=0.13u ng=20
XSWPN VINN TRKB HN VDD sg13_lv_pmos w=30u l=0.13u ng=6
XDMNN HN HOLD HN VSS sg13_lv_nmos w=50u l=0.13u ng=10
XDMPN HN TRK HN VDD sg13_lv_pmos w=15u l=0.13u ng=3
XCHN HN VSS cap_cmim w=10u l=10u

XCBN YN XN cap_cmim w=36u l=36u
XMYN VDD GN YN YN sg13_lv_pmos w=30u l=0.13u ng=6
XMYGN GN PN YN YN sg13_lv_pmos w=60u l=0.13u ng=12
XMXINN VINN GN XN VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMXN XN HOLD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
XMPXAN PN TRK XN VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMPXBN PN GN XN VSS sg13_lv_nmos w=2u l=0.13u
XMPUN PN TRK VDD VDD sg13_lv_pmos w=2u l=0.13u
XMGCN GN VDD ZN VSS sg13_lv_nmos w=60u l=0.13u ng=12
XMGDN ZN HOLD VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12

* wire loads
CwireHP HP VSS 40f $ wire estimate
CwireHN HN VSS 40f $ wire estimate
CwireGP GP VSS 3f $ wire estimate
CwireGN GN VSS 3f $ wire estimate
CwireYP YP VSS 3f $ wire estimate
CwireYN YN VSS 3f $ wire estimate
CwireXP XP VSS 3f $ wire estimate
CwireXN XN VSS 3f $ wire estimate
CwirePP PP VSS 1f $ wire estimate
CwirePN PN VSS 1f $ wire estimate
CwireHOLD HOLD VSS 5f $ wire estimate

.ends track_hold
