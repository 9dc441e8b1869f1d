.subckt sampler VDD VSS EN QA QB QAN QBN BIT TICK

* INPUT BUFFERS
* QA and QB drive only these equal inverters, so the latch outputs see one load whatever state the arbiter,
* hold latch and toggle are in.
XIA1_P request_a_n QA VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; light, equal load on both latches
XIA1_N request_a_n QA VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; light, equal load on both latches
XIA2_P request_a request_a_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; drives the mutex and the stacks
XIA2_N request_a request_a_n VSS VSS sg13_lv_nmos w=1u l=0.13u  ; drives the mutex and the stacks
XIB1_P request_b_n QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; mirror of side A
XIB1_N request_b_n QB VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; mirror of side A
XIB2_P request_b request_b_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; mirror of side A
XIB2_N request_b request_b_n VSS VSS sg13_lv_nmos w=1u l=0.13u  ; mirror of side A

* ARMING
* Both latches leave the release together, so both requests rise as an exact tie, which is no arbitration. The mutex
* is armed only once both requests have been high and then both low, so its first contest is the first real
* one. The release tie could leave the mutex metastable, and the transients that stopped at the release at
* -40 C and 1.08 V stopped there.
XSP seen_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; clears SEEN while EN is low
XSN1 seen_n request_a seen_stack VSS sg13_lv_nmos w=0.5u l=0.13u  ; both requests high, one gate on each
XSN2 seen_stack request_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; both requests high, one gate on each
XSIP seen seen_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; logic
XSIN seen seen_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; logic
XSKP seen_n seen VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak keeper, loses to the stack
XSKN seen_n seen VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak keeper, loses to the clear
XAP arm_n EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; clears ARM while EN is low
XAN1 arm_n seen arm_stack1 VSS sg13_lv_nmos w=0.5u l=0.13u  ; after both were high
XAN2 arm_stack1 QAN arm_stack2 VSS sg13_lv_nmos w=0.5u l=0.13u  ; both requests low, one gate on each
XAN3 arm_stack2 QBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; both requests low, one gate on each
XAIP arm arm_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; drives the four mutex gates
XAIN arm arm_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; drives the four mutex gates
XAKP arm_n arm VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak keeper, loses to the stack
XAKN arm_n arm VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak keeper, loses to the clear

* MUTEX
* The cross-coupled nMOS sits at the foot, so both stack nodes are cleared while idle.
XMA_P1 mutex_a request_a VDD VDD sg13_lv_pmos w=1u l=0.2u  ; area for a few ps of offset
XMA_P2 mutex_a mutex_b VDD VDD sg13_lv_pmos w=1u l=0.2u  ; same as its twin
XMA_N1 mutex_a request_a mutex_a_stack VSS sg13_lv_nmos w=1u l=0.2u  ; area for a few ps of offset
XMA_N2 mutex_a_stack mutex_b mutex_a_foot VSS sg13_lv_nmos w=1u l=0.2u  ; area for a few ps of offset
XMA_N3 mutex_a_foot arm VSS VSS sg13_lv_nmos w=2u l=0.13u  ; on once armed, wide so the mutex keeps its speed
XMA_P3 mutex_a arm VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; holds mutex_a high, no grant, until armed
XMB_P1 mutex_b request_b VDD VDD sg13_lv_pmos w=1u l=0.2u  ; mirror of side A
XMB_P2 mutex_b mutex_a VDD VDD sg13_lv_pmos w=1u l=0.2u  ; mirror of side A
XMB_N1 mutex_b request_b mutex_b_stack VSS sg13_lv_nmos w=1u l=0.2u  ; mirror of side A
XMB_N2 mutex_b_stack mutex_a mutex_b_foot VSS sg13_lv_nmos w=1u l=0.2u  ; mirror of side A
XMB_N3 mutex_b_foot arm VSS VSS sg13_lv_nmos w=2u l=0.13u  ; mirror of side A
XMB_P3 mutex_b arm VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; mirror of side A
XCA mutex_a VSS cparasitic c=1f  ; equal wires on both sides
XCB mutex_b VSS cparasitic c=1f

* METASTABILITY FILTER
* A grant rises only once its own mutex node sits a pMOS threshold below the other one.
XFA_P grant_a mutex_a mutex_b VDD sg13_lv_pmos w=0.3u l=0.13u  ; light load on the mutex
XFA_N grant_a mutex_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; light load on the mutex
XFB_P grant_b mutex_b mutex_a VDD sg13_lv_pmos w=0.3u l=0.13u  ; mirror of side A
XFB_N grant_b mutex_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; mirror of side A

* HOLD LATCH
* Written only while both requests are high, so a lone edge never changes BIT.
XHS_1 bit_n grant_a hold_set VSS sg13_lv_nmos w=1u l=0.13u  ; wider than the toggle branch so BIT moves first
XHS_2 hold_set request_b VSS VSS sg13_lv_nmos w=1u l=0.13u  ; wider than the toggle branch so BIT moves first
XHR_1 BIT grant_b hold_reset VSS sg13_lv_nmos w=1u l=0.13u  ; mirror of the set branch
XHR_2 hold_reset request_a VSS VSS sg13_lv_nmos w=1u l=0.13u  ; mirror of the set branch
XHK_P1 BIT bit_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; keeper, sets the rising edge
XHK_N1 BIT bit_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak so the reset pMOS wins
XHK_P2 bit_n BIT VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; keeper, sets the rising edge
XHK_N2 bit_n BIT VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak so the reset pMOS wins
XHE bit_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clears BIT while EN is low

* TOGGLE MASTER
* Loaded with the inverse of TICK while both mutex nodes are high, that is with both requests low.
XTI_A master_tail mutex_a idle_stack VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum load on the mutex
XTI_B idle_stack mutex_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u  ; minimum load on the mutex
XTM_1 master TICK master_tail VSS sg13_lv_nmos w=0.5u l=0.13u  ; overpowers the keeper pMOS
XTM_2 master_n tick_n master_tail VSS sg13_lv_nmos w=0.5u l=0.13u  ; overpowers the keeper pMOS
XTMK_P1 master master_n VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak keeper
XTMK_N1 master master_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak keeper
XTMK_P2 master_n master VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak keeper
XTMK_N2 master_n master VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak keeper

* TOGGLE SLAVE
* Written from the grants rather than the raw requests, so TICK never moves ahead of BIT.
XTC_A1 tick_tail grant_a tick_stack_a VSS sg13_lv_nmos w=0.5u l=0.13u  ; narrow so TICK lags BIT
XTC_A2 tick_stack_a request_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; narrow so TICK lags BIT
XTC_B1 tick_tail grant_b tick_stack_b VSS sg13_lv_nmos w=0.5u l=0.13u  ; mirror of side A
XTC_B2 tick_stack_b request_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; mirror of side A
XTS_1 TICK master_n tick_tail VSS sg13_lv_nmos w=0.3u l=0.5u  ; narrow so TICK trails BIT
XTS_2 tick_n master tick_tail VSS sg13_lv_nmos w=0.3u l=0.5u  ; narrow so TICK trails BIT
XTK_P1 TICK tick_n VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak, so the TICK rise trails BIT
XTK_N1 TICK tick_n VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak so the reset pMOS wins
XTK_P2 tick_n TICK VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ; weak, so the TICK rise trails BIT
XTK_N2 tick_n TICK VSS VSS sg13_lv_nmos w=0.15u l=0.3u  ; weak so the reset pMOS wins
XTE tick_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u  ; clears TICK while EN is low

* OUTPUT WIRES
XCBIT BIT VSS cparasitic c=2f
XCTICK TICK VSS cparasitic c=2f

* WIRE LOADS
* Short local routes, about 1 fF each, on every inner node.
XWL_request_a_n request_a_n VSS cparasitic c=1f
XWL_request_b_n request_b_n VSS cparasitic c=1f
XWL_request_a request_a VSS cparasitic c=1f
XWL_request_b request_b VSS cparasitic c=1f
XWL_mutex_a_stack mutex_a_stack VSS cparasitic c=1f
XWL_mutex_b_stack mutex_b_stack VSS cparasitic c=1f
XWL_grant_a grant_a VSS cparasitic c=1f
XWL_grant_b grant_b VSS cparasitic c=1f
XWL_bit_n bit_n VSS cparasitic c=1f
XWL_hold_set hold_set VSS cparasitic c=1f
XWL_hold_reset hold_reset VSS cparasitic c=1f
XWL_master_tail master_tail VSS cparasitic c=1f
XWL_idle_stack idle_stack VSS cparasitic c=1f
XWL_master master VSS cparasitic c=1f
XWL_master_n master_n VSS cparasitic c=1f
XWL_tick_n tick_n VSS cparasitic c=1f
XWL_tick_tail tick_tail VSS cparasitic c=1f
XWL_tick_stack_a tick_stack_a VSS cparasitic c=1f
XWL_tick_stack_b tick_stack_b VSS cparasitic c=1f
XWL_seen_n seen_n VSS cparasitic c=1f
XWL_seen seen VSS cparasitic c=1f
XWL_seen_stack seen_stack VSS cparasitic c=1f
XWL_arm_n arm_n VSS cparasitic c=1f
XWL_arm arm VSS cparasitic c=2f
XWL_arm_stack1 arm_stack1 VSS cparasitic c=1f
XWL_arm_stack2 arm_stack2 VSS cparasitic c=1f
XWL_mutex_a_foot mutex_a_foot VSS cparasitic c=1f
XWL_mutex_b_foot mutex_b_foot VSS cparasitic c=1f
.ends sampler
