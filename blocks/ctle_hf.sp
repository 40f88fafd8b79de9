* ctle_hf boost stage
.subckt ctle_hf inp inn outp outn en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 cal vcm ibn vdd vss

* cal control
* min size: drives only switch gates
xcalinvn calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcalinvp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* dc path tgs
* 3.5u/7u: 1.4k at vcm (tt), 2.1k (slow), wider would break the 100 fF input budget
xtgpn inp calb gp vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
xtgpp inp cal gp vdd sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.86p pd=8.52u ps=12.6u
xtgnn inn calb gn vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
xtgnp inn cal gn vdd sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.86p pd=8.52u ps=12.6u

* high-pass path
* The hf path switch sits between two coupling capacitors on a node held at vss, where an
* nmos has its full gate drive. A transmission gate at vcm would put 1k in series with the gates.
* 23.09u squares: 800 fF each, the pair in series is large against 45 fF of hf gates
xczap inp hp cap_cmim w=23.09u l=23.09u
xczbp qp kp cap_cmim w=23.09u l=23.09u
xczan inn hn cap_cmim w=23.09u l=23.09u
xczbn qn kn cap_cmim w=23.09u l=23.09u
* 50k: holds the switch node at vss, corner near 4 MHz
xrhp hp vss vss rppd w=0.5u l=98.17u
xrhn hn vss vss rppd w=0.5u l=98.17u
* 4u: 160 ohm (tt), 220 ohm (slow) with the full gate drive
xswp hp calb qp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xswn hn calb qn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 0.3u: grounds the switch node in cal
xsqp qp cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xsqn qn cal vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 1.8k: high-pass corner near 200 MHz with the 400 fF pair
xrzp kp vcm vss rppd w=0.5u l=3.29u
xrzn kn vcm vss rppd w=0.5u l=3.29u

* cal shunts to vcm
* 1u/2u: only holds the quiet gates
xshgpn gp cal vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshgpp gp calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshkpn kp cal vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshkpp kp calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshgnn gn cal vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshgnp gn calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshknn kn cal vcm vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xshknp kn calb vcm vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* enable complements
* min size: drive only switch gates
xeninv0n enb0 en0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv0p enb0 en0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv1n enb1 en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv1p enb1 en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv2n enb2 en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv2p enb2 en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv3n enb3 en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv3p enb3 en3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv4n enb4 en4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv4p enb4 en4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv5n enb5 en5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv5p enb5 en5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv6n enb6 en6 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv6p enb6 en6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv7n enb7 en7 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv7p enb7 en7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv8n enb8 en8 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv8p enb8 en8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv9n enb9 en9 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv9p enb9 en9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv10n enb10 en10 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv10p enb10 en10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv11n enb11 en11 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv11p enb11 en11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv12n enb12 en12 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv12p enb12 en12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv13n enb13 en13 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv13p enb13 en13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xeninv14n enb14 en14 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xeninv14p enb14 en14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* fixed dc segment
* f: 1.46u sets the DC gain at code 15
xfnp outn gp sfn vss sg13_lv_nmos w=1.46u l=0.13u ad=0.496p as=0.496p pd=3.6u ps=3.6u
xfnn outp gn sfn vss sg13_lv_nmos w=1.46u l=0.13u ad=0.496p as=0.496p pd=3.6u ps=3.6u
xfpp outn gp sfp vdd sg13_lv_pmos w=2.92u l=0.13u ad=0.993p as=0.993p pd=6.52u ps=6.52u
xfpn outp gn sfp vdd sg13_lv_pmos w=2.92u l=0.13u ad=0.993p as=0.993p pd=6.52u ps=6.52u
xfsn sfn vdd vss vss sg13_lv_nmos w=2.92u l=0.13u ad=0.993p as=0.993p pd=6.52u ps=6.52u
xfsp sfp vss vdd vdd sg13_lv_pmos w=5.84u l=0.13u ad=1.99p as=1.99p pd=12.4u ps=12.4u

* fixed hf segment
* g: 1.65u lifts code 0 at 1 GHz against the dc tg roll-off
xgnp outn kp sgn vss sg13_lv_nmos w=1.65u l=0.13u ad=0.561p as=0.561p pd=3.98u ps=3.98u
xgnn outp kn sgn vss sg13_lv_nmos w=1.65u l=0.13u ad=0.561p as=0.561p pd=3.98u ps=3.98u
xgpp outn kp sgp vdd sg13_lv_pmos w=3.3u l=0.13u ad=1.12p as=1.12p pd=7.28u ps=7.28u
xgpn outp kn sgp vdd sg13_lv_pmos w=3.3u l=0.13u ad=1.12p as=1.12p pd=7.28u ps=7.28u
xgsn sgn vdd vss vss sg13_lv_nmos w=3.3u l=0.13u ad=1.12p as=1.12p pd=7.28u ps=7.28u
xgsp sgp vss vdd vdd sg13_lv_pmos w=6.6u l=0.13u ad=2.24p as=2.24p pd=13.9u ps=13.9u

* segment 0
* d0: 0.37u gives a 0.60 dB step
xd0np outn gp sd0n vss sg13_lv_nmos w=0.37u l=0.13u ad=0.126p as=0.126p pd=1.42u ps=1.42u
xd0nn outp gn sd0n vss sg13_lv_nmos w=0.37u l=0.13u ad=0.126p as=0.126p pd=1.42u ps=1.42u
xd0pp outn gp sd0p vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
xd0pn outp gn sd0p vdd sg13_lv_pmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
xd0sn sd0n enb0 vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.252p as=0.252p pd=2.16u ps=2.16u
xd0sp sd0p en0 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ad=0.503p as=0.503p pd=3.64u ps=3.64u
* h0: 0.35u, under its dc twin, whose tg loses more at 1 GHz
xh0np outn kp sh0n vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u
xh0nn outp kn sh0n vss sg13_lv_nmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.38u ps=1.38u
xh0pp outn kp sh0p vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xh0pn outp kn sh0p vdd sg13_lv_pmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xh0sn sh0n en0 vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xh0sp sh0p enb0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u

* segment 1
* d1: 0.36u gives a 0.62 dB step
xd1np outn gp sd1n vss sg13_lv_nmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xd1nn outp gn sd1n vss sg13_lv_nmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xd1pp outn gp sd1p vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.245p as=0.245p pd=2.12u ps=2.12u
xd1pn outp gn sd1p vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.245p as=0.245p pd=2.12u ps=2.12u
xd1sn sd1n enb1 vss vss sg13_lv_nmos w=0.72u l=0.13u ad=0.245p as=0.245p pd=2.12u ps=2.12u
xd1sp sd1p en1 vdd vdd sg13_lv_pmos w=1.44u l=0.13u ad=0.49p as=0.49p pd=3.56u ps=3.56u
* h1: 0.34u, under its dc twin, whose tg loses more at 1 GHz
xh1np outn kp sh1n vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xh1nn outp kn sh1n vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xh1pp outn kp sh1p vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xh1pn outp kn sh1p vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xh1sn sh1n en1 vss vss sg13_lv_nmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xh1sp sh1p enb1 vdd vdd sg13_lv_pmos w=1.36u l=0.13u ad=0.462p as=0.462p pd=3.4u ps=3.4u

* segment 2
* d2: 0.34u gives a 0.65 dB step
xd2np outn gp sd2n vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xd2nn outp gn sd2n vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xd2pp outn gp sd2p vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xd2pn outp gn sd2p vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xd2sn sd2n enb2 vss vss sg13_lv_nmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
xd2sp sd2p en2 vdd vdd sg13_lv_pmos w=1.36u l=0.13u ad=0.462p as=0.462p pd=3.4u ps=3.4u
* h2: 0.32u, under its dc twin, whose tg loses more at 1 GHz
xh2np outn kp sh2n vss sg13_lv_nmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xh2nn outp kn sh2n vss sg13_lv_nmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xh2pp outn kp sh2p vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xh2pn outp kn sh2p vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xh2sn sh2n en2 vss vss sg13_lv_nmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xh2sp sh2p enb2 vdd vdd sg13_lv_pmos w=1.28u l=0.13u ad=0.435p as=0.435p pd=3.24u ps=3.24u

* segment 3
* d3: 0.33u gives a 0.67 dB step
xd3np outn gp sd3n vss sg13_lv_nmos w=0.33u l=0.13u ad=0.112p as=0.112p pd=1.34u ps=1.34u
xd3nn outp gn sd3n vss sg13_lv_nmos w=0.33u l=0.13u ad=0.112p as=0.112p pd=1.34u ps=1.34u
xd3pp outn gp sd3p vdd sg13_lv_pmos w=0.66u l=0.13u ad=0.224p as=0.224p pd=2u ps=2u
xd3pn outp gn sd3p vdd sg13_lv_pmos w=0.66u l=0.13u ad=0.224p as=0.224p pd=2u ps=2u
xd3sn sd3n enb3 vss vss sg13_lv_nmos w=0.66u l=0.13u ad=0.224p as=0.224p pd=2u ps=2u
xd3sp sd3p en3 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ad=0.449p as=0.449p pd=3.32u ps=3.32u
* h3: 0.31u, under its dc twin, whose tg loses more at 1 GHz
xh3np outn kp sh3n vss sg13_lv_nmos w=0.31u l=0.13u ad=0.105p as=0.105p pd=1.3u ps=1.3u
xh3nn outp kn sh3n vss sg13_lv_nmos w=0.31u l=0.13u ad=0.105p as=0.105p pd=1.3u ps=1.3u
xh3pp outn kp sh3p vdd sg13_lv_pmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
xh3pn outp kn sh3p vdd sg13_lv_pmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
xh3sn sh3n en3 vss vss sg13_lv_nmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
xh3sp sh3p enb3 vdd vdd sg13_lv_pmos w=1.24u l=0.13u ad=0.422p as=0.422p pd=3.16u ps=3.16u

* segment 4
* d4: 0.32u gives a 0.70 dB step
xd4np outn gp sd4n vss sg13_lv_nmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xd4nn outp gn sd4n vss sg13_lv_nmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xd4pp outn gp sd4p vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xd4pn outp gn sd4p vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xd4sn sd4n enb4 vss vss sg13_lv_nmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u
xd4sp sd4p en4 vdd vdd sg13_lv_pmos w=1.28u l=0.13u ad=0.435p as=0.435p pd=3.24u ps=3.24u
* h4: 0.3u, under its dc twin, whose tg loses more at 1 GHz
xh4np outn kp sh4n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh4nn outp kn sh4n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh4pp outn kp sh4p vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xh4pn outp kn sh4p vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xh4sn sh4n en4 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xh4sp sh4p enb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* segment 5
* d5: 0.3u gives a 0.72 dB step
xd5np outn gp sd5n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd5nn outp gn sd5n vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd5pp outn gp sd5p vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5pn outp gn sd5p vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5sn sd5n enb5 vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xd5sp sd5p en5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* h5: 0.28u, under its dc twin, whose tg loses more at 1 GHz
xh5np outn kp sh5n vss sg13_lv_nmos w=0.28u l=0.13u ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xh5nn outp kn sh5n vss sg13_lv_nmos w=0.28u l=0.13u ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xh5pp outn kp sh5p vdd sg13_lv_pmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh5pn outp kn sh5p vdd sg13_lv_pmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh5sn sh5n en5 vss vss sg13_lv_nmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh5sp sh5p enb5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u

* segment 6
* d6: 0.29u gives a 0.74 dB step
xd6np outn gp sd6n vss sg13_lv_nmos w=0.29u l=0.13u ad=0.0986p as=0.0986p pd=1.26u ps=1.26u
xd6nn outp gn sd6n vss sg13_lv_nmos w=0.29u l=0.13u ad=0.0986p as=0.0986p pd=1.26u ps=1.26u
xd6pp outn gp sd6p vdd sg13_lv_pmos w=0.58u l=0.13u ad=0.197p as=0.197p pd=1.84u ps=1.84u
xd6pn outp gn sd6p vdd sg13_lv_pmos w=0.58u l=0.13u ad=0.197p as=0.197p pd=1.84u ps=1.84u
xd6sn sd6n enb6 vss vss sg13_lv_nmos w=0.58u l=0.13u ad=0.197p as=0.197p pd=1.84u ps=1.84u
xd6sp sd6p en6 vdd vdd sg13_lv_pmos w=1.16u l=0.13u ad=0.394p as=0.394p pd=3u ps=3u
* h6: 0.28u, under its dc twin, whose tg loses more at 1 GHz
xh6np outn kp sh6n vss sg13_lv_nmos w=0.28u l=0.13u ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xh6nn outp kn sh6n vss sg13_lv_nmos w=0.28u l=0.13u ad=0.0952p as=0.0952p pd=1.24u ps=1.24u
xh6pp outn kp sh6p vdd sg13_lv_pmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh6pn outp kn sh6p vdd sg13_lv_pmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh6sn sh6n en6 vss vss sg13_lv_nmos w=0.56u l=0.13u ad=0.19p as=0.19p pd=1.8u ps=1.8u
xh6sp sh6p enb6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.381p as=0.381p pd=2.92u ps=2.92u

* segment 7
* d7: 0.27u gives a 0.77 dB step
xd7np outn gp sd7n vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xd7nn outp gn sd7n vss sg13_lv_nmos w=0.27u l=0.13u ad=0.0918p as=0.0918p pd=1.22u ps=1.22u
xd7pp outn gp sd7p vdd sg13_lv_pmos w=0.54u l=0.13u ad=0.184p as=0.184p pd=1.76u ps=1.76u
xd7pn outp gn sd7p vdd sg13_lv_pmos w=0.54u l=0.13u ad=0.184p as=0.184p pd=1.76u ps=1.76u
xd7sn sd7n enb7 vss vss sg13_lv_nmos w=0.54u l=0.13u ad=0.184p as=0.184p pd=1.76u ps=1.76u
xd7sp sd7p en7 vdd vdd sg13_lv_pmos w=1.08u l=0.13u ad=0.367p as=0.367p pd=2.84u ps=2.84u
* h7: 0.26u, under its dc twin, whose tg loses more at 1 GHz
xh7np outn kp sh7n vss sg13_lv_nmos w=0.26u l=0.13u ad=0.0884p as=0.0884p pd=1.2u ps=1.2u
xh7nn outp kn sh7n vss sg13_lv_nmos w=0.26u l=0.13u ad=0.0884p as=0.0884p pd=1.2u ps=1.2u
xh7pp outn kp sh7p vdd sg13_lv_pmos w=0.52u l=0.13u ad=0.177p as=0.177p pd=1.72u ps=1.72u
xh7pn outp kn sh7p vdd sg13_lv_pmos w=0.52u l=0.13u ad=0.177p as=0.177p pd=1.72u ps=1.72u
xh7sn sh7n en7 vss vss sg13_lv_nmos w=0.52u l=0.13u ad=0.177p as=0.177p pd=1.72u ps=1.72u
xh7sp sh7p enb7 vdd vdd sg13_lv_pmos w=1.04u l=0.13u ad=0.354p as=0.354p pd=2.76u ps=2.76u

* segment 8
* d8: 0.25u gives a 0.79 dB step
xd8np outn gp sd8n vss sg13_lv_nmos w=0.25u l=0.13u ad=0.085p as=0.085p pd=1.18u ps=1.18u
xd8nn outp gn sd8n vss sg13_lv_nmos w=0.25u l=0.13u ad=0.085p as=0.085p pd=1.18u ps=1.18u
xd8pp outn gp sd8p vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd8pn outp gn sd8p vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd8sn sd8n enb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd8sp sd8p en8 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* h8: 0.24u, under its dc twin, whose tg loses more at 1 GHz
xh8np outn kp sh8n vss sg13_lv_nmos w=0.24u l=0.13u ad=0.0816p as=0.0816p pd=1.16u ps=1.16u
xh8nn outp kn sh8n vss sg13_lv_nmos w=0.24u l=0.13u ad=0.0816p as=0.0816p pd=1.16u ps=1.16u
xh8pp outn kp sh8p vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xh8pn outp kn sh8p vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xh8sn sh8n en8 vss vss sg13_lv_nmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xh8sp sh8p enb8 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ad=0.326p as=0.326p pd=2.6u ps=2.6u

* segment 9
* d9: 0.24u gives a 0.81 dB step
xd9np outn gp sd9n vss sg13_lv_nmos w=0.24u l=0.13u ad=0.0816p as=0.0816p pd=1.16u ps=1.16u
xd9nn outp gn sd9n vss sg13_lv_nmos w=0.24u l=0.13u ad=0.0816p as=0.0816p pd=1.16u ps=1.16u
xd9pp outn gp sd9p vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xd9pn outp gn sd9p vdd sg13_lv_pmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xd9sn sd9n enb9 vss vss sg13_lv_nmos w=0.48u l=0.13u ad=0.163p as=0.163p pd=1.64u ps=1.64u
xd9sp sd9p en9 vdd vdd sg13_lv_pmos w=0.96u l=0.13u ad=0.326p as=0.326p pd=2.6u ps=2.6u
* h9: 0.23u, under its dc twin, whose tg loses more at 1 GHz
xh9np outn kp sh9n vss sg13_lv_nmos w=0.23u l=0.13u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u
xh9nn outp kn sh9n vss sg13_lv_nmos w=0.23u l=0.13u ad=0.0782p as=0.0782p pd=1.14u ps=1.14u
xh9pp outn kp sh9p vdd sg13_lv_pmos w=0.46u l=0.13u ad=0.156p as=0.156p pd=1.6u ps=1.6u
xh9pn outp kn sh9p vdd sg13_lv_pmos w=0.46u l=0.13u ad=0.156p as=0.156p pd=1.6u ps=1.6u
xh9sn sh9n en9 vss vss sg13_lv_nmos w=0.46u l=0.13u ad=0.156p as=0.156p pd=1.6u ps=1.6u
xh9sp sh9p enb9 vdd vdd sg13_lv_pmos w=0.92u l=0.13u ad=0.313p as=0.313p pd=2.52u ps=2.52u

* segment 10
* d10: 0.22u gives a 0.84 dB step
xd10np outn gp sd10n vss sg13_lv_nmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
xd10nn outp gn sd10n vss sg13_lv_nmos w=0.22u l=0.13u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
xd10pp outn gp sd10p vdd sg13_lv_pmos w=0.44u l=0.13u ad=0.15p as=0.15p pd=1.56u ps=1.56u
xd10pn outp gn sd10p vdd sg13_lv_pmos w=0.44u l=0.13u ad=0.15p as=0.15p pd=1.56u ps=1.56u
xd10sn sd10n enb10 vss vss sg13_lv_nmos w=0.44u l=0.13u ad=0.15p as=0.15p pd=1.56u ps=1.56u
xd10sp sd10p en10 vdd vdd sg13_lv_pmos w=0.88u l=0.13u ad=0.299p as=0.299p pd=2.44u ps=2.44u
* h10: 0.21u, under its dc twin, whose tg loses more at 1 GHz
xh10np outn kp sh10n vss sg13_lv_nmos w=0.21u l=0.13u ad=0.0714p as=0.0714p pd=1.1u ps=1.1u
xh10nn outp kn sh10n vss sg13_lv_nmos w=0.21u l=0.13u ad=0.0714p as=0.0714p pd=1.1u ps=1.1u
xh10pp outn kp sh10p vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xh10pn outp kn sh10p vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xh10sn sh10n en10 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xh10sp sh10p enb10 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u

* segment 11
* d11: 0.21u gives a 0.86 dB step
xd11np outn gp sd11n vss sg13_lv_nmos w=0.21u l=0.13u ad=0.0714p as=0.0714p pd=1.1u ps=1.1u
xd11nn outp gn sd11n vss sg13_lv_nmos w=0.21u l=0.13u ad=0.0714p as=0.0714p pd=1.1u ps=1.1u
xd11pp outn gp sd11p vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xd11pn outp gn sd11p vdd sg13_lv_pmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xd11sn sd11n enb11 vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
xd11sp sd11p en11 vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
* h11: 0.2u, under its dc twin, whose tg loses more at 1 GHz
xh11np outn kp sh11n vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xh11nn outp kn sh11n vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
xh11pp outn kp sh11p vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xh11pn outp kn sh11p vdd sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xh11sn sh11n en11 vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xh11sp sh11p enb11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u

* segment 12
* d12: 0.19u gives a 0.89 dB step
xd12np outn gp sd12n vss sg13_lv_nmos w=0.19u l=0.13u ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xd12nn outp gn sd12n vss sg13_lv_nmos w=0.19u l=0.13u ad=0.0646p as=0.0646p pd=1.06u ps=1.06u
xd12pp outn gp sd12p vdd sg13_lv_pmos w=0.38u l=0.13u ad=0.129p as=0.129p pd=1.44u ps=1.44u
xd12pn outp gn sd12p vdd sg13_lv_pmos w=0.38u l=0.13u ad=0.129p as=0.129p pd=1.44u ps=1.44u
xd12sn sd12n enb12 vss vss sg13_lv_nmos w=0.38u l=0.13u ad=0.129p as=0.129p pd=1.44u ps=1.44u
xd12sp sd12p en12 vdd vdd sg13_lv_pmos w=0.76u l=0.13u ad=0.258p as=0.258p pd=2.2u ps=2.2u
* h12: 0.18u, under its dc twin, whose tg loses more at 1 GHz
xh12np outn kp sh12n vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
xh12nn outp kn sh12n vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
xh12pp outn kp sh12p vdd sg13_lv_pmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xh12pn outp kn sh12p vdd sg13_lv_pmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xh12sn sh12n en12 vss vss sg13_lv_nmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xh12sp sh12p enb12 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.245p as=0.245p pd=2.12u ps=2.12u

* segment 13
* d13: 0.18u gives a 0.91 dB step
xd13np outn gp sd13n vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
xd13nn outp gn sd13n vss sg13_lv_nmos w=0.18u l=0.13u ad=0.0612p as=0.0612p pd=1.04u ps=1.04u
xd13pp outn gp sd13p vdd sg13_lv_pmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xd13pn outp gn sd13p vdd sg13_lv_pmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xd13sn sd13n enb13 vss vss sg13_lv_nmos w=0.36u l=0.13u ad=0.122p as=0.122p pd=1.4u ps=1.4u
xd13sp sd13p en13 vdd vdd sg13_lv_pmos w=0.72u l=0.13u ad=0.245p as=0.245p pd=2.12u ps=2.12u
* h13: 0.17u, under its dc twin, whose tg loses more at 1 GHz
xh13np outn kp sh13n vss sg13_lv_nmos w=0.17u l=0.13u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xh13nn outp kn sh13n vss sg13_lv_nmos w=0.17u l=0.13u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xh13pp outn kp sh13p vdd sg13_lv_pmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xh13pn outp kn sh13p vdd sg13_lv_pmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xh13sn sh13n en13 vss vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xh13sp sh13p enb13 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u

* segment 14
* d14: 0.17u gives a 0.93 dB step
xd14np outn gp sd14n vss sg13_lv_nmos w=0.17u l=0.13u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xd14nn outp gn sd14n vss sg13_lv_nmos w=0.17u l=0.13u ad=0.0578p as=0.0578p pd=1.02u ps=1.02u
xd14pp outn gp sd14p vdd sg13_lv_pmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xd14pn outp gn sd14p vdd sg13_lv_pmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xd14sn sd14n enb14 vss vss sg13_lv_nmos w=0.34u l=0.13u ad=0.116p as=0.116p pd=1.36u ps=1.36u
xd14sp sd14p en14 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ad=0.231p as=0.231p pd=2.04u ps=2.04u
* h14: 0.16u, under its dc twin, whose tg loses more at 1 GHz
xh14np outn kp sh14n vss sg13_lv_nmos w=0.16u l=0.13u ad=0.0544p as=0.0544p pd=1u ps=1u
xh14nn outp kn sh14n vss sg13_lv_nmos w=0.16u l=0.13u ad=0.0544p as=0.0544p pd=1u ps=1u
xh14pp outn kp sh14p vdd sg13_lv_pmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xh14pn outp kn sh14p vdd sg13_lv_pmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xh14sn sh14n en14 vss vss sg13_lv_nmos w=0.32u l=0.13u ad=0.109p as=0.109p pd=1.32u ps=1.32u
xh14sp sh14p enb14 vdd vdd sg13_lv_pmos w=0.64u l=0.13u ad=0.218p as=0.218p pd=1.96u ps=1.96u

* diode loads
* 0.3u: a small share of the load, the rest is the active inductor
xldpn outp outp slpn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xldpp outp outp slpp vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xldpsn slpn vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xldpsp slpp vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xldnn outn outn slnn vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xldnp outn outn slnp vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xldnsn slnn vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xldnsp slnp vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* active inductors
* 2u with 40k: zero near 0.6 GHz, holds the 1 GHz gain at slow
xaipn outp ap sipn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xaipp outp ap sipp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xaipsn sipn vdd vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xaipsp sipp vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrfbp outp ap vss rppd w=0.5u l=78.48u
xainn outn an sinn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xainp outn an sinp vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xainsn sinn vdd vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xainsp sinp vss vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrfbn outn an vss rppd w=0.5u l=78.48u

* cm sense
* 30k: under 0.3 dB of differential loading
xrsp outp cms vss rppd w=0.5u l=58.79u
xrsn outn cms vss rppd w=0.5u l=58.79u

* cmfb error amplifier
* long devices: gain and matching at 10 uA a side
xbdiode ibn ibn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xbtail tail ibn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xea1 mir vcm tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xea2 err cms tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xeal1 mir mir vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xeal2 err mir vdd vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* second stage
* 0.5u: inverter gain, its output rests near the trip point the correction needs
xcmin vctl err vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcmip vctl err vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 110 fF miller capacitor: dominant pole of the cm loop
xccomp err vctl cap_cmim w=8.56u l=8.56u

* cm correction
* 1u: reach for the trip point spread of the narrow segments
xccpn outp vctl scpn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xccpp outp vctl scpp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xccpsn scpn vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xccpsp scpp vss vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xccnn outn vctl scnn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xccnp outn vctl scnp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xccnsn scnn vdd vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xccnsp scnp vss vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring
* wire: ~60 um route
Cw_gp gp vss 6f
* wire: ~60 um route
Cw_gn gn vss 6f
* wire: ~40 um route
Cw_kp kp vss 4f
* wire: ~40 um route
Cw_kn kn vss 4f
* wire: ~60 um route
Cw_outp outp vss 6f
* wire: ~60 um route
Cw_outn outn vss 6f
.ends ctle_hf
