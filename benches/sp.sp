TROPA small-signal S-parameters in both ranges at the four pwr ceilings
.include ../build/xschem/tropa_drv.spice
.include ../build/xschem/tropa_ism.spice
.include ../build/xschem/tropa_cell.spice
.include ../build/xschem/tropa_osm.spice
.include ../build/xschem/tropa_hf.spice
.include ../build/xschem/tropa_bias.spice
.include ../build/xschem/tropa_ovp.spice
.include ../spice/tropa_core.spice
.include ../spice/tropa_rf.spice

.param vdd=1.8 vdd_pa=3.3
.param high=1 code=15

.include rf_fixture.spice

vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control
let Rbase = 50
sp dec 100 0.1e9 10e9
wrs2p high.s2p
sp lin 17 2.40e9 2.48e9
wrs2p high_band.s2p
alterparam high=0
reset
sp dec 100 0.1e9 10e9
wrs2p low.s2p
sp lin 17 2.40e9 2.48e9
wrs2p low_band.s2p

* the lower pwr ceilings, which are static states as well
foreach ceiling 11 8 5
  alterparam code = $ceiling
  alterparam high = 1
  reset
  sp dec 100 0.1e9 10e9
  wrs2p high_c{$ceiling}.s2p
  sp lin 17 2.40e9 2.48e9
  wrs2p high_c{$ceiling}_band.s2p
  alterparam high = 0
  reset
  sp dec 100 0.1e9 10e9
  wrs2p low_c{$ceiling}.s2p
  sp lin 17 2.40e9 2.48e9
  wrs2p low_c{$ceiling}_band.s2p
end
.endc
.end
