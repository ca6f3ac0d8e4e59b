v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lietherm analog top} -400 -480 0 0 0.6 0.6 {}
T {Wire loads are estimates of the routed nets until the layout exists} 2200 -80 0 0 0.3 0.3 {}
C {ptat_ref.sym} 0 0 0 0 {name=xref}
C {lab_pin.sym} -100 -40 0 0 {name=l_xref_vdda lab=vdda}
C {lab_pin.sym} -100 -20 0 0 {name=l_xref_vss lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l_xref_en lab=en_h}
C {lab_pin.sym} 100 -40 0 1 {name=l_xref_ref_ok lab=ref_ok_h}
C {lab_pin.sym} 100 -20 0 1 {name=l_xref_vbp lab=vbp}
C {lab_pin.sym} 100 0 0 1 {name=l_xref_vbpc lab=vbpc}
C {lab_pin.sym} 100 20 0 1 {name=l_xref_vcmi lab=vcmi}
C {lab_pin.sym} 100 40 0 1 {name=l_xref_vcmo lab=vcmo}
C {frontend.sym} 400 0 0 0 {name=xfe}
C {lab_pin.sym} 300 -230 0 0 {name=l_xfe_vdda lab=vdda}
C {lab_pin.sym} 300 -210 0 0 {name=l_xfe_vss lab=vss}
C {lab_pin.sym} 300 -190 0 0 {name=l_xfe_vbp lab=vbp}
C {lab_pin.sym} 300 -170 0 0 {name=l_xfe_vbpc lab=vbpc}
C {lab_pin.sym} 300 -150 0 0 {name=l_xfe_chop lab=chop_h}
C {lab_pin.sym} 300 -130 0 0 {name=l_xfe_chopb lab=chop_hb}
C {lab_pin.sym} 300 -110 0 0 {name=l_xfe_dem0 lab=dem_h0}
C {lab_pin.sym} 300 -90 0 0 {name=l_xfe_dem1 lab=dem_h1}
C {lab_pin.sym} 300 -70 0 0 {name=l_xfe_dem2 lab=dem_h2}
C {lab_pin.sym} 300 -50 0 0 {name=l_xfe_dem3 lab=dem_h3}
C {lab_pin.sym} 300 -30 0 0 {name=l_xfe_dem4 lab=dem_h4}
C {lab_pin.sym} 300 -10 0 0 {name=l_xfe_dem5 lab=dem_h5}
C {lab_pin.sym} 300 10 0 0 {name=l_xfe_dem6 lab=dem_h6}
C {lab_pin.sym} 300 30 0 0 {name=l_xfe_dem7 lab=dem_h7}
C {lab_pin.sym} 300 50 0 0 {name=l_xfe_dem8 lab=dem_h8}
C {lab_pin.sym} 300 70 0 0 {name=l_xfe_demb0 lab=demb_h0}
C {lab_pin.sym} 300 90 0 0 {name=l_xfe_demb1 lab=demb_h1}
C {lab_pin.sym} 300 110 0 0 {name=l_xfe_demb2 lab=demb_h2}
C {lab_pin.sym} 300 130 0 0 {name=l_xfe_demb3 lab=demb_h3}
C {lab_pin.sym} 300 150 0 0 {name=l_xfe_demb4 lab=demb_h4}
C {lab_pin.sym} 300 170 0 0 {name=l_xfe_demb5 lab=demb_h5}
C {lab_pin.sym} 300 190 0 0 {name=l_xfe_demb6 lab=demb_h6}
C {lab_pin.sym} 300 210 0 0 {name=l_xfe_demb7 lab=demb_h7}
C {lab_pin.sym} 300 230 0 0 {name=l_xfe_demb8 lab=demb_h8}
C {lab_pin.sym} 500 -230 0 1 {name=l_xfe_vbe0 lab=vbe0}
C {lab_pin.sym} 500 -210 0 1 {name=l_xfe_vbe1 lab=vbe1}
C {integrator1.sym} 800 0 0 0 {name=xint1}
C {integrator2.sym} 1200 0 0 0 {name=xint2}
C {lab_pin.sym} 1100 -150 0 0 {name=l_xint2_vdda lab=vdda}
C {lab_pin.sym} 1100 -130 0 0 {name=l_xint2_vss lab=vss}
C {lab_pin.sym} 1100 -110 0 0 {name=l_xint2_vbp lab=vbp}
C {lab_pin.sym} 1100 -90 0 0 {name=l_xint2_vbpc lab=vbpc}
C {lab_pin.sym} 1100 -70 0 0 {name=l_xint2_vcmi lab=vcmi}
C {lab_pin.sym} 1100 -50 0 0 {name=l_xint2_vcmo lab=vcmo}
C {lab_pin.sym} 1100 -30 0 0 {name=l_xint2_v1p lab=v1p}
C {lab_pin.sym} 1100 -10 0 0 {name=l_xint2_v1n lab=v1n}
C {lab_pin.sym} 1100 10 0 0 {name=l_xint2_p1 lab=p1}
C {lab_pin.sym} 1100 30 0 0 {name=l_xint2_p1b lab=p1b}
C {lab_pin.sym} 1100 50 0 0 {name=l_xint2_p2 lab=p2}
C {lab_pin.sym} 1100 70 0 0 {name=l_xint2_p2b lab=p2b}
C {lab_pin.sym} 1100 90 0 0 {name=l_xint2_p1e lab=p1e}
C {lab_pin.sym} 1100 110 0 0 {name=l_xint2_p2e lab=p2e}
C {lab_pin.sym} 1100 130 0 0 {name=l_xint2_rst lab=rst_h}
C {lab_pin.sym} 1100 150 0 0 {name=l_xint2_rstb lab=rst_hb}
C {lab_pin.sym} 1300 -150 0 1 {name=l_xint2_v2p lab=v2p}
C {lab_pin.sym} 1300 -130 0 1 {name=l_xint2_v2n lab=v2n}
C {capa.sym} 2200 0 0 0 {name=Cw_vbe0 value=20f}
C {lab_pin.sym} 2200 -30 0 0 {name=l_cw_vbe0_p lab=vbe0}
C {lab_pin.sym} 2200 30 0 0 {name=l_cw_vbe0_m lab=vss}
C {capa.sym} 2300 0 0 0 {name=Cw_vbe1 value=20f}
C {lab_pin.sym} 2300 -30 0 0 {name=l_cw_vbe1_p lab=vbe1}
C {lab_pin.sym} 2300 30 0 0 {name=l_cw_vbe1_m lab=vss}
C {capa.sym} 2400 0 0 0 {name=Cw_vbp value=30f}
C {lab_pin.sym} 2400 -30 0 0 {name=l_cw_vbp_p lab=vbp}
C {lab_pin.sym} 2400 30 0 0 {name=l_cw_vbp_m lab=vss}
C {capa.sym} 2500 0 0 0 {name=Cw_vbpc value=30f}
C {lab_pin.sym} 2500 -30 0 0 {name=l_cw_vbpc_p lab=vbpc}
C {lab_pin.sym} 2500 30 0 0 {name=l_cw_vbpc_m lab=vss}
C {capa.sym} 2600 0 0 0 {name=Cw_vcmi value=20f}
C {lab_pin.sym} 2600 -30 0 0 {name=l_cw_vcmi_p lab=vcmi}
C {lab_pin.sym} 2600 30 0 0 {name=l_cw_vcmi_m lab=vss}
C {capa.sym} 2700 0 0 0 {name=Cw_vcmo value=30f}
C {lab_pin.sym} 2700 -30 0 0 {name=l_cw_vcmo_p lab=vcmo}
C {lab_pin.sym} 2700 30 0 0 {name=l_cw_vcmo_m lab=vss}
C {capa.sym} 2800 0 0 0 {name=Cw_v1p value=10f}
C {lab_pin.sym} 2800 -30 0 0 {name=l_cw_v1p_p lab=v1p}
C {lab_pin.sym} 2800 30 0 0 {name=l_cw_v1p_m lab=vss}
C {capa.sym} 2900 0 0 0 {name=Cw_v1n value=10f}
C {lab_pin.sym} 2900 -30 0 0 {name=l_cw_v1n_p lab=v1n}
C {lab_pin.sym} 2900 30 0 0 {name=l_cw_v1n_m lab=vss}
C {capa.sym} 3000 0 0 0 {name=Cw_v2p value=10f}
C {lab_pin.sym} 3000 -30 0 0 {name=l_cw_v2p_p lab=v2p}
C {lab_pin.sym} 3000 30 0 0 {name=l_cw_v2p_m lab=vss}
C {capa.sym} 3100 0 0 0 {name=Cw_v2n value=10f}
C {lab_pin.sym} 3100 -30 0 0 {name=l_cw_v2n_p lab=v2n}
C {lab_pin.sym} 3100 30 0 0 {name=l_cw_v2n_m lab=vss}
C {capa.sym} 2200 100 0 0 {name=Cw_p1 value=20f}
C {lab_pin.sym} 2200 70 0 0 {name=l_cw_p1_p lab=p1}
C {lab_pin.sym} 2200 130 0 0 {name=l_cw_p1_m lab=vss}
C {capa.sym} 2300 100 0 0 {name=Cw_p1b value=20f}
C {lab_pin.sym} 2300 70 0 0 {name=l_cw_p1b_p lab=p1b}
C {lab_pin.sym} 2300 130 0 0 {name=l_cw_p1b_m lab=vss}
C {capa.sym} 2400 100 0 0 {name=Cw_p2 value=20f}
C {lab_pin.sym} 2400 70 0 0 {name=l_cw_p2_p lab=p2}
C {lab_pin.sym} 2400 130 0 0 {name=l_cw_p2_m lab=vss}
C {capa.sym} 2500 100 0 0 {name=Cw_p2b value=20f}
C {lab_pin.sym} 2500 70 0 0 {name=l_cw_p2b_p lab=p2b}
C {lab_pin.sym} 2500 130 0 0 {name=l_cw_p2b_m lab=vss}
C {capa.sym} 2600 100 0 0 {name=Cw_p1e value=15f}
C {lab_pin.sym} 2600 70 0 0 {name=l_cw_p1e_p lab=p1e}
C {lab_pin.sym} 2600 130 0 0 {name=l_cw_p1e_m lab=vss}
C {capa.sym} 2700 100 0 0 {name=Cw_p2e value=15f}
C {lab_pin.sym} 2700 70 0 0 {name=l_cw_p2e_p lab=p2e}
C {lab_pin.sym} 2700 130 0 0 {name=l_cw_p2e_m lab=vss}
C {capa.sym} 2800 100 0 0 {name=Cw_fb1 value=10f}
C {lab_pin.sym} 2800 70 0 0 {name=l_cw_fb1_p lab=fb1}
C {lab_pin.sym} 2800 130 0 0 {name=l_cw_fb1_m lab=vss}
C {capa.sym} 2900 100 0 0 {name=Cw_nfb1 value=10f}
C {lab_pin.sym} 2900 70 0 0 {name=l_cw_nfb1_p lab=nfb1}
C {lab_pin.sym} 2900 130 0 0 {name=l_cw_nfb1_m lab=vss}
C {capa.sym} 3000 100 0 0 {name=Cw_fb2 value=10f}
C {lab_pin.sym} 3000 70 0 0 {name=l_cw_fb2_p lab=fb2}
C {lab_pin.sym} 3000 130 0 0 {name=l_cw_fb2_m lab=vss}
C {capa.sym} 3100 100 0 0 {name=Cw_nfb2 value=10f}
C {lab_pin.sym} 3100 70 0 0 {name=l_cw_nfb2_p lab=nfb2}
C {lab_pin.sym} 3100 130 0 0 {name=l_cw_nfb2_m lab=vss}
C {capa.sym} 2200 200 0 0 {name=Cw_chop1 value=10f}
C {lab_pin.sym} 2200 170 0 0 {name=l_cw_chop1_p lab=chop1}
C {lab_pin.sym} 2200 230 0 0 {name=l_cw_chop1_m lab=vss}
C {capa.sym} 2300 200 0 0 {name=Cw_chop1b value=10f}
C {lab_pin.sym} 2300 170 0 0 {name=l_cw_chop1b_p lab=chop1b}
C {lab_pin.sym} 2300 230 0 0 {name=l_cw_chop1b_m lab=vss}
C {capa.sym} 2400 200 0 0 {name=Cw_rst_h value=20f}
C {lab_pin.sym} 2400 170 0 0 {name=l_cw_rst_h_p lab=rst_h}
C {lab_pin.sym} 2400 230 0 0 {name=l_cw_rst_h_m lab=vss}
C {capa.sym} 2500 200 0 0 {name=Cw_rst_hb value=20f}
C {lab_pin.sym} 2500 170 0 0 {name=l_cw_rst_hb_p lab=rst_hb}
C {lab_pin.sym} 2500 230 0 0 {name=l_cw_rst_hb_m lab=vss}
C {capa.sym} 2600 200 0 0 {name=Cw_strobe value=5f}
C {lab_pin.sym} 2600 170 0 0 {name=l_cw_strobe_p lab=strobe}
C {lab_pin.sym} 2600 230 0 0 {name=l_cw_strobe_m lab=vss}
C {capa.sym} 2700 200 0 0 {name=Cw_d value=5f}
C {lab_pin.sym} 2700 170 0 0 {name=l_cw_d_p lab=d_h}
C {lab_pin.sym} 2700 230 0 0 {name=l_cw_d_m lab=vss}
C {capa.sym} 2800 200 0 0 {name=Cw_db value=5f}
C {lab_pin.sym} 2800 170 0 0 {name=l_cw_db_p lab=db_h}
C {lab_pin.sym} 2800 230 0 0 {name=l_cw_db_m lab=vss}
C {capa.sym} 2900 200 0 0 {name=Cw_clk_h value=10f}
C {lab_pin.sym} 2900 170 0 0 {name=l_cw_clk_h_p lab=clk_h}
C {lab_pin.sym} 2900 230 0 0 {name=l_cw_clk_h_m lab=vss}
C {capa.sym} 3000 200 0 0 {name=Cw_chop_h value=15f}
C {lab_pin.sym} 3000 170 0 0 {name=l_cw_chop_h_p lab=chop_h}
C {lab_pin.sym} 3000 230 0 0 {name=l_cw_chop_h_m lab=vss}
C {capa.sym} 3100 200 0 0 {name=Cw_chop_hb value=15f}
C {lab_pin.sym} 3100 170 0 0 {name=l_cw_chop_hb_p lab=chop_hb}
C {lab_pin.sym} 3100 230 0 0 {name=l_cw_chop_hb_m lab=vss}
C {capa.sym} 2500 300 0 0 {name=Cw_en_h value=10f}
C {lab_pin.sym} 2500 270 0 0 {name=l_cw_en_h_p lab=en_h}
C {lab_pin.sym} 2500 330 0 0 {name=l_cw_en_h_m lab=vss}
C {capa.sym} 2600 300 0 0 {name=Cw_dem_h0 value=15f}
C {lab_pin.sym} 2600 270 0 0 {name=l_cw_dem_h0_p lab=dem_h0}
C {lab_pin.sym} 2600 330 0 0 {name=l_cw_dem_h0_m lab=vss}
C {capa.sym} 2700 300 0 0 {name=Cw_dem_h1 value=15f}
C {lab_pin.sym} 2700 270 0 0 {name=l_cw_dem_h1_p lab=dem_h1}
C {lab_pin.sym} 2700 330 0 0 {name=l_cw_dem_h1_m lab=vss}
C {capa.sym} 2800 300 0 0 {name=Cw_dem_h2 value=15f}
C {lab_pin.sym} 2800 270 0 0 {name=l_cw_dem_h2_p lab=dem_h2}
C {lab_pin.sym} 2800 330 0 0 {name=l_cw_dem_h2_m lab=vss}
C {capa.sym} 2900 300 0 0 {name=Cw_dem_h3 value=15f}
C {lab_pin.sym} 2900 270 0 0 {name=l_cw_dem_h3_p lab=dem_h3}
C {lab_pin.sym} 2900 330 0 0 {name=l_cw_dem_h3_m lab=vss}
C {capa.sym} 3000 300 0 0 {name=Cw_dem_h4 value=15f}
C {lab_pin.sym} 3000 270 0 0 {name=l_cw_dem_h4_p lab=dem_h4}
C {lab_pin.sym} 3000 330 0 0 {name=l_cw_dem_h4_m lab=vss}
C {capa.sym} 3100 300 0 0 {name=Cw_dem_h5 value=15f}
C {lab_pin.sym} 3100 270 0 0 {name=l_cw_dem_h5_p lab=dem_h5}
C {lab_pin.sym} 3100 330 0 0 {name=l_cw_dem_h5_m lab=vss}
C {capa.sym} 2200 400 0 0 {name=Cw_dem_h6 value=15f}
C {lab_pin.sym} 2200 370 0 0 {name=l_cw_dem_h6_p lab=dem_h6}
C {lab_pin.sym} 2200 430 0 0 {name=l_cw_dem_h6_m lab=vss}
C {capa.sym} 2300 400 0 0 {name=Cw_dem_h7 value=15f}
C {lab_pin.sym} 2300 370 0 0 {name=l_cw_dem_h7_p lab=dem_h7}
C {lab_pin.sym} 2300 430 0 0 {name=l_cw_dem_h7_m lab=vss}
C {capa.sym} 2400 400 0 0 {name=Cw_dem_h8 value=15f}
C {lab_pin.sym} 2400 370 0 0 {name=l_cw_dem_h8_p lab=dem_h8}
C {lab_pin.sym} 2400 430 0 0 {name=l_cw_dem_h8_m lab=vss}
C {capa.sym} 2500 400 0 0 {name=Cw_demb_h0 value=15f}
C {lab_pin.sym} 2500 370 0 0 {name=l_cw_demb_h0_p lab=demb_h0}
C {lab_pin.sym} 2500 430 0 0 {name=l_cw_demb_h0_m lab=vss}
C {capa.sym} 2600 400 0 0 {name=Cw_demb_h1 value=15f}
C {lab_pin.sym} 2600 370 0 0 {name=l_cw_demb_h1_p lab=demb_h1}
C {lab_pin.sym} 2600 430 0 0 {name=l_cw_demb_h1_m lab=vss}
C {capa.sym} 2700 400 0 0 {name=Cw_demb_h2 value=15f}
C {lab_pin.sym} 2700 370 0 0 {name=l_cw_demb_h2_p lab=demb_h2}
C {lab_pin.sym} 2700 430 0 0 {name=l_cw_demb_h2_m lab=vss}
C {capa.sym} 2800 400 0 0 {name=Cw_demb_h3 value=15f}
C {lab_pin.sym} 2800 370 0 0 {name=l_cw_demb_h3_p lab=demb_h3}
C {lab_pin.sym} 2800 430 0 0 {name=l_cw_demb_h3_m lab=vss}
C {capa.sym} 2900 400 0 0 {name=Cw_demb_h4 value=15f}
C {lab_pin.sym} 2900 370 0 0 {name=l_cw_demb_h4_p lab=demb_h4}
C {lab_pin.sym} 2900 430 0 0 {name=l_cw_demb_h4_m lab=vss}
C {capa.sym} 3000 400 0 0 {name=Cw_demb_h5 value=15f}
C {lab_pin.sym} 3000 370 0 0 {name=l_cw_demb_h5_p lab=demb_h5}
C {lab_pin.sym} 3000 430 0 0 {name=l_cw_demb_h5_m lab=vss}
C {capa.sym} 3100 400 0 0 {name=Cw_demb_h6 value=15f}
C {lab_pin.sym} 3100 370 0 0 {name=l_cw_demb_h6_p lab=demb_h6}
C {lab_pin.sym} 3100 430 0 0 {name=l_cw_demb_h6_m lab=vss}
C {capa.sym} 2200 500 0 0 {name=Cw_demb_h7 value=15f}
C {lab_pin.sym} 2200 470 0 0 {name=l_cw_demb_h7_p lab=demb_h7}
C {lab_pin.sym} 2200 530 0 0 {name=l_cw_demb_h7_m lab=vss}
C {capa.sym} 2300 500 0 0 {name=Cw_demb_h8 value=15f}
C {lab_pin.sym} 2300 470 0 0 {name=l_cw_demb_h8_p lab=demb_h8}
C {lab_pin.sym} 2300 530 0 0 {name=l_cw_demb_h8_m lab=vss}
C {comparator.sym} 1600 0 0 0 {name=xcmp}
C {lab_pin.sym} 1500 -80 0 0 {name=l_xcmp_vdda lab=vdda}
C {lab_pin.sym} 1500 -60 0 0 {name=l_xcmp_vss lab=vss}
C {lab_pin.sym} 1500 -40 0 0 {name=l_xcmp_en lab=en_h}
C {lab_pin.sym} 1500 -20 0 0 {name=l_xcmp_rstb lab=rst_hb}
C {lab_pin.sym} 1500 0 0 0 {name=l_xcmp_v1p lab=v1p}
C {lab_pin.sym} 1500 20 0 0 {name=l_xcmp_v1n lab=v1n}
C {lab_pin.sym} 1500 40 0 0 {name=l_xcmp_v2p lab=v2p}
C {lab_pin.sym} 1500 60 0 0 {name=l_xcmp_v2n lab=v2n}
C {lab_pin.sym} 1500 80 0 0 {name=l_xcmp_strobe lab=strobe}
C {lab_pin.sym} 1700 -80 0 1 {name=l_xcmp_d lab=d_h}
C {lab_pin.sym} 1700 -60 0 1 {name=l_xcmp_db lab=db_h}
C {lab_pin.sym} 1700 -40 0 1 {name=l_xcmp_ready lab=ready}
C {phase_gen.sym} 1200 600 0 0 {name=xpg}
C {level_up.sym} 0 600 0 0 {name=xup_clk}
C {lab_pin.sym} -100 570 0 0 {name=l_xup_clk_vdda lab=vdda}
C {lab_pin.sym} -100 590 0 0 {name=l_xup_clk_vss lab=vss}
C {lab_pin.sym} -100 610 0 0 {name=l_xup_clk_in lab=clk}
C {lab_pin.sym} -100 630 0 0 {name=l_xup_clk_inb lab=clkb}
C {lab_pin.sym} 100 570 0 1 {name=l_xup_clk_out lab=clk_h}
C {lab_pin.sym} 100 590 0 1 {name=l_xup_clk_outb lab=clk_hb}
C {level_up.sym} 0 720 0 0 {name=xup_en}
C {lab_pin.sym} -100 690 0 0 {name=l_xup_en_vdda lab=vdda}
C {lab_pin.sym} -100 710 0 0 {name=l_xup_en_vss lab=vss}
C {lab_pin.sym} -100 730 0 0 {name=l_xup_en_in lab=en}
C {lab_pin.sym} -100 750 0 0 {name=l_xup_en_inb lab=enb}
C {lab_pin.sym} 100 690 0 1 {name=l_xup_en_out lab=en_h}
C {lab_pin.sym} 100 710 0 1 {name=l_xup_en_outb lab=en_hb}
C {level_up.sym} 0 840 0 0 {name=xup_rst_int}
C {lab_pin.sym} -100 810 0 0 {name=l_xup_rst_int_vdda lab=vdda}
C {lab_pin.sym} -100 830 0 0 {name=l_xup_rst_int_vss lab=vss}
C {lab_pin.sym} -100 850 0 0 {name=l_xup_rst_int_in lab=rst_int}
C {lab_pin.sym} -100 870 0 0 {name=l_xup_rst_int_inb lab=rst_intb}
C {lab_pin.sym} 100 810 0 1 {name=l_xup_rst_int_out lab=rst_h}
C {lab_pin.sym} 100 830 0 1 {name=l_xup_rst_int_outb lab=rst_hb}
C {level_sync.sym} 0 960 0 0 {name=xup_chop}
C {lab_pin.sym} -100 930 0 0 {name=l_xup_chop_vdda lab=vdda}
C {lab_pin.sym} -100 950 0 0 {name=l_xup_chop_vss lab=vss}
C {lab_pin.sym} -100 970 0 0 {name=l_xup_chop_set lab=chop_set}
C {lab_pin.sym} -100 990 0 0 {name=l_xup_chop_clr lab=chop_clr}
C {lab_pin.sym} 100 930 0 1 {name=l_xup_chop_out lab=chop_h}
C {lab_pin.sym} 100 950 0 1 {name=l_xup_chop_outb lab=chop_hb}
C {level_sync.sym} 0 1080 0 0 {name=xup_dem0}
C {lab_pin.sym} -100 1050 0 0 {name=l_xup_dem0_vdda lab=vdda}
C {lab_pin.sym} -100 1070 0 0 {name=l_xup_dem0_vss lab=vss}
C {lab_pin.sym} -100 1090 0 0 {name=l_xup_dem0_set lab=dem0_set}
C {lab_pin.sym} -100 1110 0 0 {name=l_xup_dem0_clr lab=dem0_clr}
C {lab_pin.sym} 100 1050 0 1 {name=l_xup_dem0_out lab=dem_h0}
C {lab_pin.sym} 100 1070 0 1 {name=l_xup_dem0_outb lab=demb_h0}
C {level_sync.sym} 0 1200 0 0 {name=xup_dem1}
C {lab_pin.sym} -100 1170 0 0 {name=l_xup_dem1_vdda lab=vdda}
C {lab_pin.sym} -100 1190 0 0 {name=l_xup_dem1_vss lab=vss}
C {lab_pin.sym} -100 1210 0 0 {name=l_xup_dem1_set lab=dem1_set}
C {lab_pin.sym} -100 1230 0 0 {name=l_xup_dem1_clr lab=dem1_clr}
C {lab_pin.sym} 100 1170 0 1 {name=l_xup_dem1_out lab=dem_h1}
C {lab_pin.sym} 100 1190 0 1 {name=l_xup_dem1_outb lab=demb_h1}
C {level_sync.sym} 0 1320 0 0 {name=xup_dem2}
C {lab_pin.sym} -100 1290 0 0 {name=l_xup_dem2_vdda lab=vdda}
C {lab_pin.sym} -100 1310 0 0 {name=l_xup_dem2_vss lab=vss}
C {lab_pin.sym} -100 1330 0 0 {name=l_xup_dem2_set lab=dem2_set}
C {lab_pin.sym} -100 1350 0 0 {name=l_xup_dem2_clr lab=dem2_clr}
C {lab_pin.sym} 100 1290 0 1 {name=l_xup_dem2_out lab=dem_h2}
C {lab_pin.sym} 100 1310 0 1 {name=l_xup_dem2_outb lab=demb_h2}
C {level_sync.sym} 0 1440 0 0 {name=xup_dem3}
C {lab_pin.sym} -100 1410 0 0 {name=l_xup_dem3_vdda lab=vdda}
C {lab_pin.sym} -100 1430 0 0 {name=l_xup_dem3_vss lab=vss}
C {lab_pin.sym} -100 1450 0 0 {name=l_xup_dem3_set lab=dem3_set}
C {lab_pin.sym} -100 1470 0 0 {name=l_xup_dem3_clr lab=dem3_clr}
C {lab_pin.sym} 100 1410 0 1 {name=l_xup_dem3_out lab=dem_h3}
C {lab_pin.sym} 100 1430 0 1 {name=l_xup_dem3_outb lab=demb_h3}
C {level_sync.sym} 0 1560 0 0 {name=xup_dem4}
C {lab_pin.sym} -100 1530 0 0 {name=l_xup_dem4_vdda lab=vdda}
C {lab_pin.sym} -100 1550 0 0 {name=l_xup_dem4_vss lab=vss}
C {lab_pin.sym} -100 1570 0 0 {name=l_xup_dem4_set lab=dem4_set}
C {lab_pin.sym} -100 1590 0 0 {name=l_xup_dem4_clr lab=dem4_clr}
C {lab_pin.sym} 100 1530 0 1 {name=l_xup_dem4_out lab=dem_h4}
C {lab_pin.sym} 100 1550 0 1 {name=l_xup_dem4_outb lab=demb_h4}
C {level_sync.sym} 0 1680 0 0 {name=xup_dem5}
C {lab_pin.sym} -100 1650 0 0 {name=l_xup_dem5_vdda lab=vdda}
C {lab_pin.sym} -100 1670 0 0 {name=l_xup_dem5_vss lab=vss}
C {lab_pin.sym} -100 1690 0 0 {name=l_xup_dem5_set lab=dem5_set}
C {lab_pin.sym} -100 1710 0 0 {name=l_xup_dem5_clr lab=dem5_clr}
C {lab_pin.sym} 100 1650 0 1 {name=l_xup_dem5_out lab=dem_h5}
C {lab_pin.sym} 100 1670 0 1 {name=l_xup_dem5_outb lab=demb_h5}
C {level_sync.sym} 0 1800 0 0 {name=xup_dem6}
C {lab_pin.sym} -100 1770 0 0 {name=l_xup_dem6_vdda lab=vdda}
C {lab_pin.sym} -100 1790 0 0 {name=l_xup_dem6_vss lab=vss}
C {lab_pin.sym} -100 1810 0 0 {name=l_xup_dem6_set lab=dem6_set}
C {lab_pin.sym} -100 1830 0 0 {name=l_xup_dem6_clr lab=dem6_clr}
C {lab_pin.sym} 100 1770 0 1 {name=l_xup_dem6_out lab=dem_h6}
C {lab_pin.sym} 100 1790 0 1 {name=l_xup_dem6_outb lab=demb_h6}
C {level_sync.sym} 0 1920 0 0 {name=xup_dem7}
C {lab_pin.sym} -100 1890 0 0 {name=l_xup_dem7_vdda lab=vdda}
C {lab_pin.sym} -100 1910 0 0 {name=l_xup_dem7_vss lab=vss}
C {lab_pin.sym} -100 1930 0 0 {name=l_xup_dem7_set lab=dem7_set}
C {lab_pin.sym} -100 1950 0 0 {name=l_xup_dem7_clr lab=dem7_clr}
C {lab_pin.sym} 100 1890 0 1 {name=l_xup_dem7_out lab=dem_h7}
C {lab_pin.sym} 100 1910 0 1 {name=l_xup_dem7_outb lab=demb_h7}
C {level_sync.sym} 0 2040 0 0 {name=xup_dem8}
C {lab_pin.sym} -100 2010 0 0 {name=l_xup_dem8_vdda lab=vdda}
C {lab_pin.sym} -100 2030 0 0 {name=l_xup_dem8_vss lab=vss}
C {lab_pin.sym} -100 2050 0 0 {name=l_xup_dem8_set lab=dem8_set}
C {lab_pin.sym} -100 2070 0 0 {name=l_xup_dem8_clr lab=dem8_clr}
C {lab_pin.sym} 100 2010 0 1 {name=l_xup_dem8_out lab=dem_h8}
C {lab_pin.sym} 100 2030 0 1 {name=l_xup_dem8_outb lab=demb_h8}
C {level_down.sym} 1800 600 0 0 {name=xdown_d}
C {lab_pin.sym} 1700 580 0 0 {name=l_xdown_d_vddd lab=vddd}
C {lab_pin.sym} 1700 600 0 0 {name=l_xdown_d_vss lab=vss}
C {lab_pin.sym} 1700 620 0 0 {name=l_xdown_d_in lab=db_h}
C {lab_pin.sym} 1900 580 0 1 {name=l_xdown_d_out lab=d}
C {level_down.sym} 1800 720 0 0 {name=xdown_win}
C {lab_pin.sym} 1700 700 0 0 {name=l_xdown_win_vddd lab=vddd}
C {lab_pin.sym} 1700 720 0 0 {name=l_xdown_win_vss lab=vss}
C {lab_pin.sym} 1700 740 0 0 {name=l_xdown_win_in lab=p1b}
C {lab_pin.sym} 1900 700 0 1 {name=l_xdown_win_out lab=win}
C {level_down.sym} 1800 840 0 0 {name=xdown_ref_okb}
C {lab_pin.sym} 1700 820 0 0 {name=l_xdown_ref_okb_vddd lab=vddd}
C {lab_pin.sym} 1700 840 0 0 {name=l_xdown_ref_okb_vss lab=vss}
C {lab_pin.sym} 1700 860 0 0 {name=l_xdown_ref_okb_in lab=ref_ok_h}
C {lab_pin.sym} 1900 820 0 1 {name=l_xdown_ref_okb_out lab=ref_okb}
C {level_down.sym} 1800 960 0 0 {name=xdown_ref_ok}
C {lab_pin.sym} 1700 940 0 0 {name=l_xdown_ref_ok_vddd lab=vddd}
C {lab_pin.sym} 1700 960 0 0 {name=l_xdown_ref_ok_vss lab=vss}
C {lab_pin.sym} 1700 980 0 0 {name=l_xdown_ref_ok_in lab=ref_okb}
C {lab_pin.sym} 1900 940 0 1 {name=l_xdown_ref_ok_out lab=ref_ok}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=clkb}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=enb}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=rst_int}
C {ipin.sym} -400 -240 0 0 {name=p8 lab=rst_intb}
C {ipin.sym} -400 -220 0 0 {name=p9 lab=chop_set}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=chop_clr}
C {ipin.sym} -400 -180 0 0 {name=p11 lab=dem0_set}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=dem1_set}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=dem2_set}
C {ipin.sym} -400 -120 0 0 {name=p14 lab=dem3_set}
C {ipin.sym} -400 -100 0 0 {name=p15 lab=dem4_set}
C {ipin.sym} -400 -80 0 0 {name=p16 lab=dem5_set}
C {ipin.sym} -400 -60 0 0 {name=p17 lab=dem6_set}
C {ipin.sym} -400 -40 0 0 {name=p18 lab=dem7_set}
C {ipin.sym} -400 -20 0 0 {name=p19 lab=dem8_set}
C {ipin.sym} -400 0 0 0 {name=p20 lab=dem0_clr}
C {ipin.sym} -400 20 0 0 {name=p21 lab=dem1_clr}
C {ipin.sym} -400 40 0 0 {name=p22 lab=dem2_clr}
C {ipin.sym} -400 60 0 0 {name=p23 lab=dem3_clr}
C {ipin.sym} -400 80 0 0 {name=p24 lab=dem4_clr}
C {ipin.sym} -400 100 0 0 {name=p25 lab=dem5_clr}
C {ipin.sym} -400 120 0 0 {name=p26 lab=dem6_clr}
C {ipin.sym} -400 140 0 0 {name=p27 lab=dem7_clr}
C {ipin.sym} -400 160 0 0 {name=p28 lab=dem8_clr}
C {opin.sym} -400 180 0 0 {name=p29 lab=d}
C {opin.sym} -400 200 0 0 {name=p30 lab=win}
C {opin.sym} -400 220 0 0 {name=p31 lab=ref_ok}
C {capa.sym} 3700 0 0 0 {name=Cw_ready value=5f}
C {lab_pin.sym} 3700 -30 0 0 {name=l_cw_ready_p lab=ready}
C {lab_pin.sym} 3700 30 0 0 {name=l_cw_ready_m lab=vss}
C {lab_pin.sym} 1100 480 0 0 {name=l_xpg_vdda lab=vdda}
C {lab_pin.sym} 1100 500 0 0 {name=l_xpg_vss lab=vss}
C {lab_pin.sym} 1100 520 0 0 {name=l_xpg_en lab=en_h}
C {lab_pin.sym} 1100 540 0 0 {name=l_xpg_enb lab=en_hb}
C {lab_pin.sym} 1100 560 0 0 {name=l_xpg_clk lab=clk_h}
C {lab_pin.sym} 1100 580 0 0 {name=l_xpg_clkb lab=clk_hb}
C {lab_pin.sym} 1100 600 0 0 {name=l_xpg_rst lab=rst_h}
C {lab_pin.sym} 1100 620 0 0 {name=l_xpg_ready lab=ready}
C {lab_pin.sym} 1100 640 0 0 {name=l_xpg_d lab=d_h}
C {lab_pin.sym} 1100 660 0 0 {name=l_xpg_db lab=db_h}
C {lab_pin.sym} 1100 680 0 0 {name=l_xpg_crossed lab=crossed}
C {lab_pin.sym} 1100 700 0 0 {name=l_xpg_straight lab=straight}
C {lab_pin.sym} 1300 480 0 1 {name=l_xpg_strobe lab=strobe}
C {lab_pin.sym} 1300 500 0 1 {name=l_xpg_p1 lab=p1}
C {lab_pin.sym} 1300 520 0 1 {name=l_xpg_p1b lab=p1b}
C {lab_pin.sym} 1300 540 0 1 {name=l_xpg_p2 lab=p2}
C {lab_pin.sym} 1300 560 0 1 {name=l_xpg_p2b lab=p2b}
C {lab_pin.sym} 1300 580 0 1 {name=l_xpg_p1e lab=p1e}
C {lab_pin.sym} 1300 600 0 1 {name=l_xpg_p2e lab=p2e}
C {lab_pin.sym} 1300 620 0 1 {name=l_xpg_fb1 lab=fb1}
C {lab_pin.sym} 1300 640 0 1 {name=l_xpg_nfb1 lab=nfb1}
C {lab_pin.sym} 1300 660 0 1 {name=l_xpg_fb2 lab=fb2}
C {lab_pin.sym} 1300 680 0 1 {name=l_xpg_nfb2 lab=nfb2}
C {lab_pin.sym} 1300 700 0 1 {name=l_xpg_chop1 lab=chop1}
C {lab_pin.sym} 1300 720 0 1 {name=l_xpg_chop1b lab=chop1b}
C {lab_pin.sym} 700 -210 0 0 {name=l_xint1_vdda lab=vdda}
C {lab_pin.sym} 700 -190 0 0 {name=l_xint1_vss lab=vss}
C {lab_pin.sym} 700 -170 0 0 {name=l_xint1_vbp lab=vbp}
C {lab_pin.sym} 700 -150 0 0 {name=l_xint1_vbpc lab=vbpc}
C {lab_pin.sym} 700 -130 0 0 {name=l_xint1_vcmi lab=vcmi}
C {lab_pin.sym} 700 -110 0 0 {name=l_xint1_vcmo lab=vcmo}
C {lab_pin.sym} 700 -90 0 0 {name=l_xint1_vbe0 lab=vbe0}
C {lab_pin.sym} 700 -70 0 0 {name=l_xint1_vbe1 lab=vbe1}
C {lab_pin.sym} 700 -50 0 0 {name=l_xint1_p1 lab=p1}
C {lab_pin.sym} 700 -30 0 0 {name=l_xint1_p1b lab=p1b}
C {lab_pin.sym} 700 -10 0 0 {name=l_xint1_p2 lab=p2}
C {lab_pin.sym} 700 10 0 0 {name=l_xint1_p2b lab=p2b}
C {lab_pin.sym} 700 30 0 0 {name=l_xint1_p1e lab=p1e}
C {lab_pin.sym} 700 50 0 0 {name=l_xint1_p2e lab=p2e}
C {lab_pin.sym} 700 70 0 0 {name=l_xint1_fb1 lab=fb1}
C {lab_pin.sym} 700 90 0 0 {name=l_xint1_nfb1 lab=nfb1}
C {lab_pin.sym} 700 110 0 0 {name=l_xint1_fb2 lab=fb2}
C {lab_pin.sym} 700 130 0 0 {name=l_xint1_nfb2 lab=nfb2}
C {lab_pin.sym} 700 150 0 0 {name=l_xint1_chop1 lab=chop1}
C {lab_pin.sym} 700 170 0 0 {name=l_xint1_chop1b lab=chop1b}
C {lab_pin.sym} 700 190 0 0 {name=l_xint1_rst lab=rst_h}
C {lab_pin.sym} 700 210 0 0 {name=l_xint1_rstb lab=rst_hb}
C {lab_pin.sym} 900 -210 0 1 {name=l_xint1_v1p lab=v1p}
C {lab_pin.sym} 900 -190 0 1 {name=l_xint1_v1n lab=v1n}
C {lab_pin.sym} 900 -170 0 1 {name=l_xint1_crossed lab=crossed}
C {lab_pin.sym} 900 -150 0 1 {name=l_xint1_straight lab=straight}
