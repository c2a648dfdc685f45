* read_foot

.subckt read_foot FOOT_EN FOOT VDD VSS

* pull the foot low for a read
* 0.6u: one cell's read current plus 15 idle cells at under 40 mV drop at ss 0.9 V -40 C (foot sweep), 1.3 nA off current at ff 1.32 V 85 C
XFN FOOT FOOT_EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* hold the foot at VDD outside reads
* 0.3u: restores the foot within phase A, no speed needed
XFP FOOT FOOT_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u

.ends read_foot
