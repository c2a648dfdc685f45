* bigstrobe estimated wire loads
* Control wires of the periphery along the array. The array's own bitline and wordline
* wires come from its extracted layout.
.subckt wire_loads RWL_REP STROBE STROBE_RD PCH_B WPCH_B WEN FOOT_EN VSS

* control wires
* At about 0.2 fF per um beside neighbours. The drawn array is 81 um wide and 39 um tall.
* RWL_REP crosses the array to its far end and returns to the delay line, about 170 um.
CRWLREP RWL_REP VSS 34f
* The column controls each run along the 16 columns, about 85 um.
CSTROBE STROBE VSS 17f
CSTROBERD STROBE_RD VSS 17f
CPCH PCH_B VSS 17f
CWPCH WPCH_B VSS 17f
CWEN WEN VSS 17f
CFOOTEN FOOT_EN VSS 17f
.ends wire_loads
