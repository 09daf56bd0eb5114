* The cells of bench opamp
* sasir_opamp
.subckt sasir_opamp vdd vss inp inn out vbp vbn
xm1 out inn vdd vdd sg13_lv_pmos w=8u l=1u ng=4
.ends sasir_opamp
