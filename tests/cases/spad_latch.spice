* SPAD model cases at the latch-off edge and around the latch current
* ==============================================================================
* spad_latch.spice : SPAD model around its latch current
* ==============================================================================

.include ../../bench/spad.spice

Vcathode  cathode  0  PWL(0 0 1n 18)

* ------------------------------------------------------------------------------
* Full latch at a fixed anode
* ------------------------------------------------------------------------------
* The 100 Ohm source sets the full current to 2.5 V / 3.17 kOhm = 788.6 uA.
Vfull_src     full_src     0             0
Rfull         full_src     anode_full    100
Vfull_trig    trig_full    0             PWL(0 0 3n 0 3.05n 1 3.15n 1 3.2n 0)
Xfull         anode_full   cathode  trig_full  iav_full  spad

* ------------------------------------------------------------------------------
* Trigger below the latch level
* ------------------------------------------------------------------------------
* 2.3 V on the anode leaves 0.2 V of overvoltage, at most 65 uA.
Vbelow_src    below_src    0             2.3
Rbelow        below_src    anode_below   100
Vbelow_trig   trig_below   0             PWL(0 0 3n 0 3.05n 1 3.15n 1 3.2n 0)
Xbelow        anode_below  cathode  trig_below  iav_below  spad

* ------------------------------------------------------------------------------
* Slow quench of a latched avalanche
* ------------------------------------------------------------------------------
Vquench_src   quench_src   0             PWL(0 0 4n 0 8n 3.3)
Rquench       quench_src   anode_quench  100
Vquench_trig  trig_quench  0             PWL(0 0 3n 0 3.05n 1 3.15n 1 3.2n 0)
Xquench       anode_quench cathode  trig_quench  iav_quench  spad

* ------------------------------------------------------------------------------
* Trigger on the latch-off edge of a reset
* ------------------------------------------------------------------------------
* Each source falls from 3.3 V at 3 ns and passes the latch-off level (2.193 V)
* at 3.1677 ns with a 0.5 ns fall or at 3.6709 ns with a 2 ns fall. The
* triggers start at that time plus -300 to +100 ps, in 25 ps steps on the fast
* fall and 50 ps steps on the slow one.

Vfast0_src  fast0_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast0      fast0_src  anode_fast0  100
Vfast0_trig trig_fast0 0  PWL(0 0 2.8677n 0 2.9177n 1 3.0177n 1 3.0677n 0)
Xfast0      anode_fast0 cathode trig_fast0 iav_fast0 spad

Vfast1_src  fast1_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast1      fast1_src  anode_fast1  100
Vfast1_trig trig_fast1 0  PWL(0 0 2.8927n 0 2.9427n 1 3.0427n 1 3.0927n 0)
Xfast1      anode_fast1 cathode trig_fast1 iav_fast1 spad

Vfast2_src  fast2_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast2      fast2_src  anode_fast2  100
Vfast2_trig trig_fast2 0  PWL(0 0 2.9177n 0 2.9677n 1 3.0677n 1 3.1177n 0)
Xfast2      anode_fast2 cathode trig_fast2 iav_fast2 spad

Vfast3_src  fast3_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast3      fast3_src  anode_fast3  100
Vfast3_trig trig_fast3 0  PWL(0 0 2.9427n 0 2.9927n 1 3.0927n 1 3.1427n 0)
Xfast3      anode_fast3 cathode trig_fast3 iav_fast3 spad

Vfast4_src  fast4_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast4      fast4_src  anode_fast4  100
Vfast4_trig trig_fast4 0  PWL(0 0 2.9677n 0 3.0177n 1 3.1177n 1 3.1677n 0)
Xfast4      anode_fast4 cathode trig_fast4 iav_fast4 spad

Vfast5_src  fast5_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast5      fast5_src  anode_fast5  100
Vfast5_trig trig_fast5 0  PWL(0 0 2.9927n 0 3.0427n 1 3.1427n 1 3.1927n 0)
Xfast5      anode_fast5 cathode trig_fast5 iav_fast5 spad

Vfast6_src  fast6_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast6      fast6_src  anode_fast6  100
Vfast6_trig trig_fast6 0  PWL(0 0 3.0177n 0 3.0677n 1 3.1677n 1 3.2177n 0)
Xfast6      anode_fast6 cathode trig_fast6 iav_fast6 spad

Vfast7_src  fast7_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast7      fast7_src  anode_fast7  100
Vfast7_trig trig_fast7 0  PWL(0 0 3.0427n 0 3.0927n 1 3.1927n 1 3.2427n 0)
Xfast7      anode_fast7 cathode trig_fast7 iav_fast7 spad

Vfast8_src  fast8_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast8      fast8_src  anode_fast8  100
Vfast8_trig trig_fast8 0  PWL(0 0 3.0677n 0 3.1177n 1 3.2177n 1 3.2677n 0)
Xfast8      anode_fast8 cathode trig_fast8 iav_fast8 spad

Vfast9_src  fast9_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast9      fast9_src  anode_fast9  100
Vfast9_trig trig_fast9 0  PWL(0 0 3.0927n 0 3.1427n 1 3.2427n 1 3.2927n 0)
Xfast9      anode_fast9 cathode trig_fast9 iav_fast9 spad

Vfast10_src  fast10_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast10      fast10_src  anode_fast10  100
Vfast10_trig trig_fast10 0  PWL(0 0 3.1177n 0 3.1677n 1 3.2677n 1 3.3177n 0)
Xfast10      anode_fast10 cathode trig_fast10 iav_fast10 spad

Vfast11_src  fast11_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast11      fast11_src  anode_fast11  100
Vfast11_trig trig_fast11 0  PWL(0 0 3.1427n 0 3.1927n 1 3.2927n 1 3.3427n 0)
Xfast11      anode_fast11 cathode trig_fast11 iav_fast11 spad

Vfast12_src  fast12_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast12      fast12_src  anode_fast12  100
Vfast12_trig trig_fast12 0  PWL(0 0 3.1677n 0 3.2177n 1 3.3177n 1 3.3677n 0)
Xfast12      anode_fast12 cathode trig_fast12 iav_fast12 spad

Vfast13_src  fast13_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast13      fast13_src  anode_fast13  100
Vfast13_trig trig_fast13 0  PWL(0 0 3.1927n 0 3.2427n 1 3.3427n 1 3.3927n 0)
Xfast13      anode_fast13 cathode trig_fast13 iav_fast13 spad

Vfast14_src  fast14_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast14      fast14_src  anode_fast14  100
Vfast14_trig trig_fast14 0  PWL(0 0 3.2177n 0 3.2677n 1 3.3677n 1 3.4177n 0)
Xfast14      anode_fast14 cathode trig_fast14 iav_fast14 spad

Vfast15_src  fast15_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast15      fast15_src  anode_fast15  100
Vfast15_trig trig_fast15 0  PWL(0 0 3.2427n 0 3.2927n 1 3.3927n 1 3.4427n 0)
Xfast15      anode_fast15 cathode trig_fast15 iav_fast15 spad

Vfast16_src  fast16_src  0  PWL(0 3.3 3n 3.3 3.5n 0)
Rfast16      fast16_src  anode_fast16  100
Vfast16_trig trig_fast16 0  PWL(0 0 3.2677n 0 3.3177n 1 3.4177n 1 3.4677n 0)
Xfast16      anode_fast16 cathode trig_fast16 iav_fast16 spad

Vslow0_src  slow0_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow0      slow0_src  anode_slow0  100
Vslow0_trig trig_slow0 0  PWL(0 0 3.3709n 0 3.4209n 1 3.5209n 1 3.5709n 0)
Xslow0      anode_slow0 cathode trig_slow0 iav_slow0 spad

Vslow1_src  slow1_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow1      slow1_src  anode_slow1  100
Vslow1_trig trig_slow1 0  PWL(0 0 3.4209n 0 3.4709n 1 3.5709n 1 3.6209n 0)
Xslow1      anode_slow1 cathode trig_slow1 iav_slow1 spad

Vslow2_src  slow2_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow2      slow2_src  anode_slow2  100
Vslow2_trig trig_slow2 0  PWL(0 0 3.4709n 0 3.5209n 1 3.6209n 1 3.6709n 0)
Xslow2      anode_slow2 cathode trig_slow2 iav_slow2 spad

Vslow3_src  slow3_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow3      slow3_src  anode_slow3  100
Vslow3_trig trig_slow3 0  PWL(0 0 3.5209n 0 3.5709n 1 3.6709n 1 3.7209n 0)
Xslow3      anode_slow3 cathode trig_slow3 iav_slow3 spad

Vslow4_src  slow4_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow4      slow4_src  anode_slow4  100
Vslow4_trig trig_slow4 0  PWL(0 0 3.5709n 0 3.6209n 1 3.7209n 1 3.7709n 0)
Xslow4      anode_slow4 cathode trig_slow4 iav_slow4 spad

Vslow5_src  slow5_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow5      slow5_src  anode_slow5  100
Vslow5_trig trig_slow5 0  PWL(0 0 3.6209n 0 3.6709n 1 3.7709n 1 3.8209n 0)
Xslow5      anode_slow5 cathode trig_slow5 iav_slow5 spad

Vslow6_src  slow6_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow6      slow6_src  anode_slow6  100
Vslow6_trig trig_slow6 0  PWL(0 0 3.6709n 0 3.7209n 1 3.8209n 1 3.8709n 0)
Xslow6      anode_slow6 cathode trig_slow6 iav_slow6 spad

Vslow7_src  slow7_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow7      slow7_src  anode_slow7  100
Vslow7_trig trig_slow7 0  PWL(0 0 3.7209n 0 3.7709n 1 3.8709n 1 3.9209n 0)
Xslow7      anode_slow7 cathode trig_slow7 iav_slow7 spad

Vslow8_src  slow8_src  0  PWL(0 3.3 3n 3.3 5n 0)
Rslow8      slow8_src  anode_slow8  100
Vslow8_trig trig_slow8 0  PWL(0 0 3.7709n 0 3.8209n 1 3.9209n 1 3.9709n 0)
Xslow8      anode_slow8 cathode trig_slow8 iav_slow8 spad

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 12n 0 5p
wrdata spad_latch.txt v(iav_full) v(anode_full) v(iav_below) v(anode_below) v(iav_quench) v(anode_quench) v(iav_fast0) v(anode_fast0) v(iav_fast1) v(anode_fast1) v(iav_fast2) v(anode_fast2) v(iav_fast3) v(anode_fast3) v(iav_fast4) v(anode_fast4) v(iav_fast5) v(anode_fast5) v(iav_fast6) v(anode_fast6) v(iav_fast7) v(anode_fast7) v(iav_fast8) v(anode_fast8) v(iav_fast9) v(anode_fast9) v(iav_fast10) v(anode_fast10) v(iav_fast11) v(anode_fast11) v(iav_fast12) v(anode_fast12) v(iav_fast13) v(anode_fast13) v(iav_fast14) v(anode_fast14) v(iav_fast15) v(anode_fast15) v(iav_fast16) v(anode_fast16) v(iav_slow0) v(anode_slow0) v(iav_slow1) v(anode_slow1) v(iav_slow2) v(anode_slow2) v(iav_slow3) v(anode_slow3) v(iav_slow4) v(anode_slow4) v(iav_slow5) v(anode_slow5) v(iav_slow6) v(anode_slow6) v(iav_slow7) v(anode_slow7) v(iav_slow8) v(anode_slow8)
.endc

.end
