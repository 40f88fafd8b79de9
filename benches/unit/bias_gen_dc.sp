* bias_gen output currents
.include ../../blocks/bias_gen.sp
vdd vdd 0 {vdd}

* bench reference, 50 uA through 1 Mohm || 1 pF
iref 0 ibias dc 50u
rref ibias 0 1meg
cref ibias 0 1p

* block input diodes behind ammeters
vm0 ibn0 d0 dc 0
vm1 ibn1 d1 dc 0
vm2 ibn2 d2 dc 0
xd0 d0 d0 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd2 d2 d2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

xbias ibias ibn0 ibn1 ibn2 vdd 0 bias_gen

.control
echo "bias_gen: operating point with 50 uA in"
op
let ibn0_ua = i(vm0)*1e6
let ibn1_ua = i(vm1)*1e6
let ibn2_ua = i(vm2)*1e6
let vibias = v(ibias)
let vibn1 = v(ibn1)
let power_uw = -i(vdd)*v(vdd)*1e6
print ibn0_ua ibn1_ua ibn2_ua vibias vibn1 power_uw

echo "bias_gen: ibias at zero"
alter iref dc=0
op
let off_ibn0_na = i(vm0)*1e9
let off_ibn1_na = i(vm1)*1e9
let off_ibn2_na = i(vm2)*1e9
let off_vpbias = v(xbias.pbias)
let off_vibias = v(ibias)
print off_ibn0_na off_ibn1_na off_ibn2_na off_vpbias off_vibias
.endc
.end
