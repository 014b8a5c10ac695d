* schematic vco core whose ring cell is not defined
.subckt vco_core vbn vbf vbp o1p o1n o2p o2n o3p o3n vdd vss
x1 o3p o3n o2n o2p o1p o1n vbn vbf vbp vdd vss vco_cell
x2 o1p o1n o3n o3p o2p o2n vbn vbf vbp vdd vss vco_cell
x3 o2p o2n o1n o1p o3p o3n vbn vbf vbp vdd vss vco_cell
.ends vco_core
