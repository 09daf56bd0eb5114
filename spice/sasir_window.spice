.subckt sasir_window vdd vss vtune s vbn vbp up dn
* UPPER THRESHOLD
xr1 vdd refup vss rppd w=1u l=100.8u ; 26 kohm, 0.15 V at the 5.8 uA that xm1 carries at 1 V drain
xm1 refup vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 5 uA unit

* UPPER COMPARATOR
xm2 tailup vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 5 uA unit
xm3 loadup vtune tailup vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; weak inversion near vdd - 0.15 V
xm4 firstup refup tailup vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; weak inversion near vdd - 0.15 V
xm5 loadup loadup vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low vsg keeps xm3 saturated
xm6 firstup loadup vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low vsg keeps xm4 saturated
xm7 secondup firstup vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xm6 for 5 uA at balance
xm8 secondup vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 5 uA unit
xm9 up secondup vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm10 up secondup vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input

* UPPER HYSTERESIS
xm22 refup up holdup vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch
xm23 holdup vbn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.3 uA, 8 mV of hysteresis

* LOWER THRESHOLD
xm11 vdd vtune shifted vss sg13_lv_nmos w=8.16u l=4u ng=48 as=1.601p ad=1.55p ps=27.34u pd=26.4u ; triode unit fingers, vgs near vth + 0.1 V at 5 uA
xm12 shifted vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one 5 uA unit

* LOWER COMPARATOR
xm13 taildn vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm14 loaddn s taildn taildn sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; tail headroom at s = 0.44 V
xm15 firstdn shifted taildn taildn sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; tail headroom at s = 0.44 V
xm16 loaddn loaddn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm17 firstdn loaddn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.5 uA near 0.35 V
xm18 seconddn firstdn vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice xm17 for 5 uA at balance
xm19 seconddn vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one 5 uA unit
xm20 dn seconddn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives an adc_bridge input
xm21 dn seconddn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives an adc_bridge input

* LOWER HYSTERESIS
xm24 shifted dn holddn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; switch
xm25 holddn vbn vss vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.3 uA, 2 mV of hysteresis
.ends
