replica bias dc check
* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref_source 50u
rsource iref_source iref 50

* close the bias loop
vbias_meter vdd vdd_bias 0
xdut iref vbn vbn vdd_bias 0 replica_bias

* switch one 0.75 mA stage hard to one side
vhigh in_p 0 {vdd}
vlow in_n 0 0
xload_p vdd out_p 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
xload_n vdd out_n 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
xpair_p out_n in_p tail 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xpair_n out_p in_n tail 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
vmeter tail unit_drain 0
xunit1 unit_drain vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit2 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit3 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit4 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit5 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit6 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit7 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit8 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit9 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit10 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit11 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit12 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit13 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit14 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1
xunit15 tail vbn 0 0 sg13_lv_nmos w=10u l=0.39u ng=2 m=1

.control
op

* report the stage and the loop
let unit_current_ua = i(vmeter)*1e6
let swing_mv = (v(out_p)-v(out_n))*1000
let vbn_mv = v(vbn)*1000
let ota_tail_vds_mv = v(xdut.ota_tail)*1000
let unit_headroom_mv = (v(unit_drain)-@n.xunit1.nsg13_lv_nmos[vdss])*1000
let replica_error_mv = (v(xdut.vrep)-v(xdut.vref))*1000
let bias_supply_ua = i(vbias_meter)*1e6
echo "unit_current_ua = $&unit_current_ua"
echo "swing_mv = $&swing_mv"
echo "vbn_mv = $&vbn_mv"
echo "ota_tail_vds_mv = $&ota_tail_vds_mv"
echo "unit_headroom_mv = $&unit_headroom_mv"
echo "replica_error_mv = $&replica_error_mv"
echo "bias_supply_ua = $&bias_supply_ua"
.endc
.end
