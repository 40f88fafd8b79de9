* slicer double-tail latch with SR output

.subckt slicer_trim dip din tail vref bit sgn sgnb vdd vss w=0.15u ng=1

* decode, enn for positive codes and enp for negative
xmibn bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmibp bitb bit vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmena enn bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmenb enn sgn vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmenc enm bitb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmend enn sgn enm vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmepa enp bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmepb enp sgnb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmepc epm bitb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmepd enp sgnb epm vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* add unit current to one side, switch on the drain side so an off unit adds no load
xmsp dip enp tp vss sg13_lv_nmos w={w} l=0.13u ng={ng} ad={ng > 1 ? 0.19u*w : 0.34u*w} as={ng > 1 ? ((ng/2-1)*0.38u+0.68u)*w/ng : 0.34u*w} pd={ng > 1 ? ng*(0.38u+w/ng) : 2*(w+0.34u)} ps={ng > 1 ? (ng-2)*(0.38u+w/ng)+4*(0.34u+w/ng) : 2*(w+0.34u)}
xmtp tp vref tail vss sg13_lv_nmos w={w} l=0.13u ng={ng} ad={ng > 1 ? 0.19u*w : 0.34u*w} as={ng > 1 ? ((ng/2-1)*0.38u+0.68u)*w/ng : 0.34u*w} pd={ng > 1 ? ng*(0.38u+w/ng) : 2*(w+0.34u)} ps={ng > 1 ? (ng-2)*(0.38u+w/ng)+4*(0.34u+w/ng) : 2*(w+0.34u)}
xmsn din enn tn vss sg13_lv_nmos w={w} l=0.13u ng={ng} ad={ng > 1 ? 0.19u*w : 0.34u*w} as={ng > 1 ? ((ng/2-1)*0.38u+0.68u)*w/ng : 0.34u*w} pd={ng > 1 ? ng*(0.38u+w/ng) : 2*(w+0.34u)} ps={ng > 1 ? (ng-2)*(0.38u+w/ng)+4*(0.34u+w/ng) : 2*(w+0.34u)}
xmtn tn vref tail vss sg13_lv_nmos w={w} l=0.13u ng={ng} ad={ng > 1 ? 0.19u*w : 0.34u*w} as={ng > 1 ? ((ng/2-1)*0.38u+0.68u)*w/ng : 0.34u*w} pd={ng > 1 ? ng*(0.38u+w/ng) : 2*(w+0.34u)} ps={ng > 1 ? (ng-2)*(0.38u+w/ng)+4*(0.34u+w/ng) : 2*(w+0.34u)}
.ends slicer_trim

.subckt slicer inp inn clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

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

* bias the trim units
* vref is an inverter at its own trip point, 20 to 40 mV above vcm, so the unit current follows the input pair
* over the corners. Keep the decoupling small: a larger one takes many cycles to settle after a code change.
xmrefn vref vref vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 0.15u: minimum width, a few uA
xmrefp vref vref vdd vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ 0.74u: sets vref and with it an LSB of 1.6 to 1.9 mV over tt, slow and fast
xmrefc vss vref vss vss sg13_lv_nmos w=1.5u l=1.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5u/1.5u: about 20 fF against the units' gate kick

* invert the sign
xmsgn sgnb trim6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.3u: static
xmsgp sgnb trim6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static

* trim bits, binary fingers of one unit of about 4 uA at slow
* A positive code adds current on din, so the trip point moves to inp above inn.
xtrim0 dip din tail vref trim0 trim6 sgnb vdd vss slicer_trim w=0.15u ng=1 $ 1 unit
xtrim1 dip din tail vref trim1 trim6 sgnb vdd vss slicer_trim w=0.3u ng=2 $ 2 units
xtrim2 dip din tail vref trim2 trim6 sgnb vdd vss slicer_trim w=0.6u ng=4 $ 4 units
xtrim3 dip din tail vref trim3 trim6 sgnb vdd vss slicer_trim w=1.2u ng=8 $ 8 units
xtrim4 dip din tail vref trim4 trim6 sgnb vdd vss slicer_trim w=2.4u ng=16 $ 16 units
xtrim5 dip din tail vref trim5 trim6 sgnb vdd vss slicer_trim w=4.8u ng=32 $ 32 units
.ends slicer
