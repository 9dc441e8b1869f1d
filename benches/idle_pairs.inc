* IDLE PAIRS ON THE THRESHOLDS
* Include this after the xpair line. ngspice draws mismatch per kit device in netlist order, so these devices
* must follow the pair's own to leave its draws as they are.

* IDLE GATES
* Behind an open header the idle pairs' drains, sources and wells sit near VSS, so each gate is loaded as a
* device with every other terminal at VSS.
xidle_vh 0 vh 0 0 sg13_lv_nmos w=168u l=0.5u ng=14    ; XMINM of both comp_hi, seven pairs
xidle_vl 0 vl 0 0 sg13_lv_pmos w=140u l=0.5u ng=14    ; XMINP of both comp_lo, seven pairs
xidle_vres 0 vres 0 0 sg13_lv_nmos w=3.5u l=9u ng=7   ; XMCPL of the core, seven pairs

* IDLE ROUTES
xidle_route_vh vh 0 cparasitic c=70f      ; XWHA and XWHB, seven pairs
xidle_route_vl vl 0 cparasitic c=35f      ; VL route of each pair, seven pairs
xidle_route_vres vres 0 cparasitic c=35f  ; XWR, seven pairs
