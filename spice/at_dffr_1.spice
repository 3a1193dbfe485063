* written by netlists/export.py from netlists/at_dffr_1.py (Hdl21 7.0.0)

.SUBCKT at_dffr_1
+ CLK D RESET_B Q VDD VSS 

xmp_clkn
+ clkn CLK VDD VDD 
+ sg13_lv_pmos
+ w='550n' l='130n' ng='1' m='1' 

xmn_clkn
+ clkn CLK VSS VSS 
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1' 

xmp_tg1
+ mx CLK D VDD 
+ sg13_lv_pmos
+ w='420n' l='130n' ng='1' m='1' 

xmn_tg1
+ mx clkn D VSS 
+ sg13_lv_nmos
+ w='550n' l='130n' ng='1' m='1' 

xmp_m_data
+ m mx VDD VDD 
+ sg13_lv_pmos
+ w='740n' l='130n' ng='1' m='1' 

xmp_m_reset
+ m RESET_B VDD VDD 
+ sg13_lv_pmos
+ w='550n' l='130n' ng='1' m='1' 

xmn_m_data
+ m mx mrn VSS 
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1' 

xmn_m_reset
+ mrn RESET_B VSS VSS 
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1' 

xmp_mfb
+ mx m mfp VDD 
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1' 

xmp_mfb_clk
+ mfp clkn VDD VDD 
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_mfb
+ mx m mfn VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_mfb_clk
+ mfn CLK VSS VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmp_tg2
+ sx clkn m VDD 
+ sg13_lv_pmos
+ w='740n' l='130n' ng='1' m='1' 

xmn_tg2
+ sx CLK m VSS 
+ sg13_lv_nmos
+ w='550n' l='130n' ng='1' m='1' 

xmp_sx_reset
+ sx RESET_B VDD VDD 
+ sg13_lv_pmos
+ w='550n' l='130n' ng='1' m='1' 

xmp_s
+ s sx VDD VDD 
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_s
+ s sx VSS VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmp_sfb
+ sfp s VDD VDD 
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1' 

xmp_sfb_clk
+ sx CLK sfp VDD 
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_sfb_clk
+ sx clkn sfn VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_sfb
+ sfn s srn VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmn_sfb_reset
+ srn RESET_B VSS VSS 
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1' 

xmp_q
+ Q sx VDD VDD 
+ sg13_lv_pmos
+ w='1120n' l='130n' ng='1' m='1' 

xmn_q
+ Q sx VSS VSS 
+ sg13_lv_nmos
+ w='740n' l='130n' ng='1' m='1' 

.ENDS
