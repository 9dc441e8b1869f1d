.subckt ladder VDD VSS PD VSEL0 VSEL1 VL VH VRES

* HEADER
* PD drives the pMOS gate directly, so the string and the select inverters draw nothing in power-down.
XHEAD top PD VDD VDD sg13_lv_pmos w=12u l=0.13u  ; drop under 0.5% of the string at ss_cold

* STRING
* Sixty 670 Ohm units from VSS, 30 uA at 1.2 V: VL at 15, VH at 33, Vres taps at 54, 56, 58 and 60.
XR01 n01 VSS VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR02 n02 n01 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR03 n03 n02 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR04 n04 n03 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR05 n05 n04 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR06 n06 n05 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR07 n07 n06 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR08 n08 n07 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR09 n09 n08 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR10 n10 n09 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR11 n11 n10 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR12 n12 n11 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR13 n13 n12 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR14 n14 n13 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR15 VL n14 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR16 n16 VL VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR17 n17 n16 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR18 n18 n17 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR19 n19 n18 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR20 n20 n19 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR21 n21 n20 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR22 n22 n21 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR23 n23 n22 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR24 n24 n23 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR25 n25 n24 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR26 n26 n25 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR27 n27 n26 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR28 n28 n27 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR29 n29 n28 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR30 n30 n29 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR31 n31 n30 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR32 n32 n31 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR33 VH n32 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR34 n34 VH VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR35 n35 n34 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR36 n36 n35 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR37 n37 n36 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR38 n38 n37 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR39 n39 n38 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR40 n40 n39 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR41 n41 n40 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR42 n42 n41 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR43 n43 n42 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR44 n44 n43 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR45 n45 n44 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR46 n46 n45 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR47 n47 n46 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR48 n48 n47 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR49 n49 n48 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR50 n50 n49 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR51 n51 n50 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR52 n52 n51 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR53 n53 n52 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR54 tap0 n53 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR55 n55 tap0 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR56 tap1 n55 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR57 n57 tap1 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR58 tap2 n57 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR59 n59 tap2 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track
XR60 top n59 VSS rppd w=1.5u l=3.6u  ; equal unit, so tap ratios track

* THRESHOLD DECOUPLING
* comp_hi's first stage collapses, so its reference input sits in triode with its channel on the tail node, which
* follows the ramp. Its gate moves about 25 fC on and off VH every cycle (comp_lo's moves 3.5 fC on VL), and the
* two locked oscillators move it together. With 1 pF and the idle pairs' gates, VH stood 8 to 13 mV off its tap
* at the trips. The string carries three times its former current, so the taps still settle within 0.2 mV
* behind the larger caps before the first pair starts, 0.9 us after PD falls.
XDEC_VL VL VSS cap_cmim w=36u l=36u  ; 1.9 pF
XDEC_VH VH VSS cap_cmim w=66u l=66u  ; 6.5 pF, VH within 4 mV of its tap at the trips

* SELECT INVERTERS
XIS0_P VSEL0_n VSEL0 top top sg13_lv_pmos w=0.3u l=0.13u  ; drives pass gates only
XIS0_N VSEL0_n VSEL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; drives pass gates only
XIS1_P VSEL1_n VSEL1 top top sg13_lv_pmos w=0.3u l=0.13u  ; drives pass gates only
XIS1_N VSEL1_n VSEL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; drives pass gates only

* VRES SELECTOR
* pMOS pass devices, because the top code must reach VDD. Code 0 selects the lowest tap.
XP00 pair_low VSEL0 tap0 VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it
XP01 pair_low VSEL0_n tap1 VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it
XP02 pair_high VSEL0 tap2 VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it
XP03 pair_high VSEL0_n top VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it
XP10 VRES VSEL1 pair_low VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it
XP11 VRES VSEL1_n pair_high VDD sg13_lv_pmos w=0.5u l=0.13u  ; gate load only behind it

* POWER-DOWN CLAMP
* The pass devices stop a threshold above VSS, so VRES is clamped to VSS while PD is high.
XCLAMP VRES PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum leak onto VRES in operation
.ends ladder

* OFF-WIDTH LEDGER, PD HIGH
* Devices that hold VDD in power-down. Leaks are from a DC run at ff_hot with the string at VSS.
*   XHEAD        12 um pMOS                           about 140 nA (51 nA at 4 um; the current bench gave
*                                                     2.14 uA for the macro at ff_hot against 2.05 uA)
*   XP00 to XP11 n-well at VDD over terminals at VSS  under 0.1 nA each, junction only
* The select inverters sit on the collapsed top node, and XCLAMP holds VRES at VSS with no voltage across it.
