* typed in for the startup command's tests, in the form of an extracted bias cell
.subckt bias VDD VSS EN VBP VBPC VBNC VCMB VICM
X0 VBP VBP VDD VDD sg13_lv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=2u
X1 a_1# VBNC VBPC VDD sg13_lv_pmos w=0.15u l=100u
X2 start VCMB VSS VSS sg13_lv_nmos w=0.3u l=1u
X3 deg VSS VSS rppd w=0.5u l=25u
C0 VBP VSS 1.5f
.ends bias
