* read_foot

.subckt read_foot FOOT_EN FOOT VDD VSS

* pull the foot low for a read
* 0.6u: three times the cell's read driver; read access 2.04 ns at ss 0.9 V -40 C with it, 1.04 nA off current at ff 1.32 V 85 C (read and leakage benches)
XFN FOOT FOOT_EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* hold the foot at VDD outside reads
* 0.3u: restores the foot within phase A, no speed needed
XFP FOOT FOOT_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends read_foot
