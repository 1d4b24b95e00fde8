* tropa_rf with its supplies, reference and control inputs; the range follows the parameter high
* and the ramp code the parameter code
xdut rf_in rf_out vdd_pa vdd 0 iref bias_en bias_en_n high_en high_en_n
+ step1 step2 step3 step4 step5 step6 step7 step8 step9 step10 step11 step12 step13 step14 step15
+ step1_n step2_n step3_n step4_n step5_n step6_n step7_n step8_n step9_n step10_n step11_n step12_n step13_n step14_n step15_n tropa_rf

vvdd vdd 0 {vdd}
vvpa vdd_pa 0 {vdd_pa}
iiref vdd iref 50u

* control inputs at logic levels through 1 kohm, as the control block drives them
vben ben_drive 0 {vdd}
rben ben_drive bias_en 1k
vbenn benn_drive 0 0
rbenn benn_drive bias_en_n 1k
vhen hen_drive 0 {vdd*high}
rhen hen_drive high_en 1k
vhenn henn_drive 0 {vdd*(1-high)}
rhenn henn_drive high_en_n 1k

* ramp code as the control block gives it, step k on from code k
vst1 st1_drive 0 {vdd*(code>=1)}
rst1 st1_drive step1 1k
vstn1 stn1_drive 0 {vdd*(code<1)}
rstn1 stn1_drive step1_n 1k
vst2 st2_drive 0 {vdd*(code>=2)}
rst2 st2_drive step2 1k
vstn2 stn2_drive 0 {vdd*(code<2)}
rstn2 stn2_drive step2_n 1k
vst3 st3_drive 0 {vdd*(code>=3)}
rst3 st3_drive step3 1k
vstn3 stn3_drive 0 {vdd*(code<3)}
rstn3 stn3_drive step3_n 1k
vst4 st4_drive 0 {vdd*(code>=4)}
rst4 st4_drive step4 1k
vstn4 stn4_drive 0 {vdd*(code<4)}
rstn4 stn4_drive step4_n 1k
vst5 st5_drive 0 {vdd*(code>=5)}
rst5 st5_drive step5 1k
vstn5 stn5_drive 0 {vdd*(code<5)}
rstn5 stn5_drive step5_n 1k
vst6 st6_drive 0 {vdd*(code>=6)}
rst6 st6_drive step6 1k
vstn6 stn6_drive 0 {vdd*(code<6)}
rstn6 stn6_drive step6_n 1k
vst7 st7_drive 0 {vdd*(code>=7)}
rst7 st7_drive step7 1k
vstn7 stn7_drive 0 {vdd*(code<7)}
rstn7 stn7_drive step7_n 1k
vst8 st8_drive 0 {vdd*(code>=8)}
rst8 st8_drive step8 1k
vstn8 stn8_drive 0 {vdd*(code<8)}
rstn8 stn8_drive step8_n 1k
vst9 st9_drive 0 {vdd*(code>=9)}
rst9 st9_drive step9 1k
vstn9 stn9_drive 0 {vdd*(code<9)}
rstn9 stn9_drive step9_n 1k
vst10 st10_drive 0 {vdd*(code>=10)}
rst10 st10_drive step10 1k
vstn10 stn10_drive 0 {vdd*(code<10)}
rstn10 stn10_drive step10_n 1k
vst11 st11_drive 0 {vdd*(code>=11)}
rst11 st11_drive step11 1k
vstn11 stn11_drive 0 {vdd*(code<11)}
rstn11 stn11_drive step11_n 1k
vst12 st12_drive 0 {vdd*(code>=12)}
rst12 st12_drive step12 1k
vstn12 stn12_drive 0 {vdd*(code<12)}
rstn12 stn12_drive step12_n 1k
vst13 st13_drive 0 {vdd*(code>=13)}
rst13 st13_drive step13 1k
vstn13 stn13_drive 0 {vdd*(code<13)}
rstn13 stn13_drive step13_n 1k
vst14 st14_drive 0 {vdd*(code>=14)}
rst14 st14_drive step14 1k
vstn14 stn14_drive 0 {vdd*(code<14)}
rstn14 stn14_drive step14_n 1k
vst15 st15_drive 0 {vdd*(code>=15)}
rst15 st15_drive step15 1k
vstn15 stn15_drive 0 {vdd*(code<15)}
rstn15 stn15_drive step15_n 1k
