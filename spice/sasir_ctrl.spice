.subckt sasir_ctrl vdd vss clk_ref en clkok up dn more less phi1 phi2 e1 e2 e3 ready
* CLOCK INPUT BUFFER
xmcn1 clkb clk_ref vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; pin load about 4 fF
xmcp1 clkb clk_ref vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; balanced edges
xmcn2 clkin clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; restores polarity
xmcp2 clkin clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; balanced edges

* ENABLE INPUT BUFFER
xmen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; slow input, minimum size
xmep1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; balanced edges
xmen2 enin enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; restores polarity
xmep2 enin enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; balanced edges

* LOGIC
* The RTL runs in Icarus through d_cosim. Bridges switch at vdd/2 with the
* 0.2 ns edges of the clock, because XSPICE defaults to 1 ns.
abridgein [clkin enin clkok up dn more less] [d_clk d_en d_clkok d_up d_dn d_more d_less] sasir_ctrl_a2d
actrl [d_clk d_en d_clkok d_up d_dn d_more d_less] [d_phi1 d_phi2 d_e1 d_e2 d_e3 d_ready] sasir_ctrl_rtl
abridgeout [d_phi1 d_phi2 d_e1 d_e2 d_e3 d_ready] [phi1 phi2 e1 e2 e3 readyl] sasir_ctrl_d2a
.model sasir_ctrl_a2d adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sasir_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sasir_ctrl.vvp"]
.model sasir_ctrl_d2a dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n)

* READY OUTPUT BUFFER
xmrn1 readyb readyl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light internal load
xmrp1 readyb readyl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; balanced edges
xmrn2 ready readyb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives 50 fF of routing
xmrp2 ready readyb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; balanced edges
.ends
