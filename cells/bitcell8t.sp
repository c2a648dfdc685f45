* bitcell8t

.subckt bitcell8t WWL RWL WBL WBLB RBL FOOT VDD VSS

* storage latch
XPUL q qb VDD VDD sg13_lv_pmos w=0.15u l=0.50u $ 0.15/0.50u: write margin 180.6 mV smallest sample sf -40C (153.3 mV at l=0.26u), off current 0.12 nA ff 85C (cell_sizing)
XPUR qb q VDD VDD sg13_lv_pmos w=0.15u l=0.50u $ 0.15/0.50u: write margin 180.6 mV smallest sample sf -40C (153.3 mV at l=0.26u), off current 0.12 nA ff 85C (cell_sizing)
XPDL q qb VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: least nmos off current, 0.43 nA ff 85C against 0.53 nA at 0.15u, hold SNM 355.6 mV sf -40C (cell_sizing)
XPDR qb q VSS VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: least nmos off current, 0.43 nA ff 85C against 0.53 nA at 0.15u, hold SNM 355.6 mV sf -40C (cell_sizing)

* write port
XPGL WBL WWL q VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: cell leakage 1.46 nA ff 85C against 1.56 nA at 0.15u, write margin 180.6 mV against 185.1 mV (cell_sizing)
XPGR WBLB WWL qb VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: cell leakage 1.46 nA ff 85C against 1.56 nA at 0.15u, write margin 180.6 mV against 185.1 mV (cell_sizing)

* read port
* The column's read foot stays at VDD outside reads, so a precharged RBL sees no
* stack to ground in standby.
XRA RBL RWL rn VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: least nmos off current, 0.43 nA ff 85C, read stack 10.1 uA ss 0.9V -40C (cell_sizing)
XRD rn q FOOT VSS sg13_lv_nmos w=0.20u l=0.13u $ 0.20u: read stack 10.1 uA ss 0.9V -40C, twice the 5 uA target (cell_sizing)

.ends bitcell8t
