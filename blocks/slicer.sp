* slicer double-tail latch
.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* integrate on dip and din while clk is high
xmtail tail clk vss vss sg13_lv_nmos w=5.49u l=0.13u ad=1.8666p as=1.8666p pd=11.66u ps=11.66u $ 5.49u: tail node under 60 mV in evaluation
xminp dip inp tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: about 60 uA at slow inside the input load budget
xminn din inn tail vss sg13_lv_nmos w=3.43u l=0.13u ad=1.1662p as=1.1662p pd=7.54u ps=7.54u $ 3.43u: matches xminp
xmrdp dip clk vdd vdd sg13_lv_pmos w=1.35u l=0.13u ad=0.459p as=0.459p pd=3.38u ps=3.38u $ 1.35u: restores dip within 100 ps of clk falling
xmrdn din clk vdd vdd sg13_lv_pmos w=1.35u l=0.13u ad=0.459p as=0.459p pd=3.38u ps=3.38u $ 1.35u: matches xmrdp
* wire: ~10 um route
Cw_dip dip vss 1f
* wire: ~10 um route
Cw_din din vss 1f

* invert clk for the latch tail
xmckn clkb clk vss vss sg13_lv_nmos w=3.06u l=0.13u ad=1.0404p as=1.0404p pd=6.8u ps=6.8u $ 3.06u: turns the latch on 30 ps after clk at slow
xmckp clkb clk vdd vdd sg13_lv_pmos w=6.12u l=0.13u ad=2.0808p as=2.0808p pd=12.92u ps=12.92u $ 6.12u: twice the nmos for equal edges

* regenerate, op rises when inp > inn
xmtail2 tail2 clkb vdd vdd sg13_lv_pmos w=8.74u l=0.13u ad=2.9716p as=2.9716p pd=18.16u ps=18.16u $ 8.74u: latch current, sets the speed and most of the power
xmlpp op on tail2 vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u $ 3.05u: pmos pair carries the regeneration
xmlpn on op tail2 vdd sg13_lv_pmos w=3.05u l=0.13u ad=1.037p as=1.037p pd=6.78u ps=6.78u $ 3.05u: matches xmlpp
xmlnp op on vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u $ 0.35u: small, only pulls the losing side to vss
xmlnn on op vss vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u $ 0.35u: matches xmlnp
xmrsp op dip vss vss sg13_lv_nmos w=1.14u l=0.13u ad=0.3876p as=0.3876p pd=2.96u ps=2.96u $ 1.14u: holds op low until dip falls
xmrsn on din vss vss sg13_lv_nmos w=1.14u l=0.13u ad=0.3876p as=0.3876p pd=2.96u ps=2.96u $ 1.14u: matches xmrsp
* wire: ~10 um route
Cw_op op vss 1f
* wire: ~10 um route
Cw_on on vss 1f

* buffer the latch outputs
xmbnp setb op vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ 0.55u: light load on op
xmbpp setb op vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ 1.1u: twice the nmos
xmbnn rstb on vss vss sg13_lv_nmos w=0.55u l=0.13u ad=0.187p as=0.187p pd=1.78u ps=1.78u $ 0.55u: matches xmbnp
xmbpn rstb on vdd vdd sg13_lv_pmos w=1.1u l=0.13u ad=0.374p as=0.374p pd=2.88u ps=2.88u $ 1.1u: matches xmbpp

* hold q through precharge
* The NAND keepers are weak and each output has its own pull-down from the opposite latch node, so neither
* output waits for the other NAND to flip before it can move.
xmqp1 q setb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ad=0.3944p as=0.3944p pd=3u ps=3u $ 1.16u: pulls q up into 10 fF
xmqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper, loses to xmqd
xmqn1 q setb qm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmqn2 qm qb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmqd q on vss vss sg13_lv_nmos w=0.58u l=0.13u ad=0.1972p as=0.1972p pd=1.84u ps=1.84u $ 0.58u: pulls q down into 10 fF
xmbp1 qb rstb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ad=0.3944p as=0.3944p pd=3u ps=3u $ 1.16u: matches xmqp1
xmbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbn1 qb rstb qbm vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbn2 qbm q vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: keeper
xmbd qb op vss vss sg13_lv_nmos w=0.58u l=0.13u ad=0.1972p as=0.1972p pd=1.84u ps=1.84u $ 0.58u: matches xmqd

* decode trim, enn for positive codes and enp for negative
* A positive code adds current on din, so the trip point moves to inp above inn by about the code times 2 mV at slow.
xmsgi_n trim5b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmsgi_p trim5b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmib0n trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmib0p trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmen0a enn0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen0b enn0 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen0c en0m trimb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmen0d enn0 trim5 en0m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep0a enp0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep0b enp0 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep0c ep0m trimb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep0d enp0 trim5b ep0m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmib1n trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmib1p trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmen1a enn1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen1b enn1 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen1c en1m trimb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmen1d enn1 trim5 en1m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep1a enp1 trimb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep1b enp1 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep1c ep1m trimb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep1d enp1 trim5b ep1m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmib2n trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmib2p trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmen2a enn2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen2b enn2 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen2c en2m trimb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmen2d enn2 trim5 en2m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep2a enp2 trimb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep2b enp2 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep2c ep2m trimb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep2d enp2 trim5b ep2m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmib3n trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmib3p trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmen3a enn3 trimb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen3b enn3 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen3c en3m trimb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmen3d enn3 trim5 en3m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep3a enp3 trimb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep3b enp3 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep3c ep3m trimb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep3d enp3 trim5b ep3m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmib4n trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmib4p trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static
xmen4a enn4 trimb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen4b enn4 trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmen4c en4m trimb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmen4d enn4 trim5 en4m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep4a enp4 trimb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep4b enp4 trim5b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmep4c ep4m trimb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series
xmep4d enp4 trim5b ep4m vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static, two in series

* bias the trim units
* vref is an inverter at its own trip point, 20 to 40 mV above vcm, so the unit current follows the input pair
* over the corners. Keep the decoupling small: a larger one takes many cycles to settle after a code change.
xmrefn vref vref vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.15u: minimum width, a few uA
xmrefp vref vref vdd vdd sg13_lv_pmos w=0.82u l=0.13u ad=0.2788p as=0.2788p pd=2.32u ps=2.32u $ 0.82u: sets vref and with it the 2 mV LSB at slow
xmrefc vss vref vss vss sg13_lv_nmos w=1.5u l=1.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5u/1.5u: about 20 fF against the units' gate kick

* add trim current to one side, binary fingers of one unit
xmsp0 dip enp0 tp0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch, on the drain side so an off unit adds no input load
xmtp0 tp0 vref tail vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: about 4 uA each at slow
xmsp1 dip enp1 tp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch, on the drain side so an off unit adds no input load
xmtp1 tp1 vref tail vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: about 4 uA each at slow
xmsp2 dip enp2 tp2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch, on the drain side so an off unit adds no input load
xmtp2 tp2 vref tail vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: about 4 uA each at slow
xmsp3 dip enp3 tp3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch, on the drain side so an off unit adds no input load
xmtp3 tp3 vref tail vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: about 4 uA each at slow
xmsp4 dip enp4 tp4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch, on the drain side so an off unit adds no input load
xmtp4 tp4 vref tail vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: about 4 uA each at slow
xmsn0 din enn0 tn0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: switch, on the drain side so an off unit adds no input load
xmtn0 tn0 vref tail vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 1 unit: about 4 uA each at slow
xmsn1 din enn1 tn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: switch, on the drain side so an off unit adds no input load
xmtn1 tn1 vref tail vss sg13_lv_nmos w=0.3u l=0.13u ng=2 ad=0.057p as=0.102p pd=1.06u ps=1.96u $ 2 units: about 4 uA each at slow
xmsn2 din enn2 tn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: switch, on the drain side so an off unit adds no input load
xmtn2 tn2 vref tail vss sg13_lv_nmos w=0.6u l=0.13u ng=4 ad=0.114p as=0.159p pd=2.12u ps=3.02u $ 4 units: about 4 uA each at slow
xmsn3 din enn3 tn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: switch, on the drain side so an off unit adds no input load
xmtn3 tn3 vref tail vss sg13_lv_nmos w=1.2u l=0.13u ng=8 ad=0.228p as=0.273p pd=4.24u ps=5.14u $ 8 units: about 4 uA each at slow
xmsn4 din enn4 tn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: switch, on the drain side so an off unit adds no input load
xmtn4 tn4 vref tail vss sg13_lv_nmos w=2.4u l=0.13u ng=16 ad=0.456p as=0.501p pd=8.48u ps=9.38u $ 16 units: about 4 uA each at slow
.ends slicer
