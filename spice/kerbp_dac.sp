* kerbp one-bit feedback DAC

.subckt kerbp_dac d db ph phb vrefp vrefn bp bn vdda vss

* Gate straight enable (ph and d)
xs1p straightp phb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xs2p straight db straightp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xs1n straight phb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n straight db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p straightb ph vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4p straightb d vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3n straightb ph straightn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4n straightn d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate crossed enable (ph and db)
xc1p crossedp phb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xc2p crossed d crossedp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xc1n crossed phb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2n crossed d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3p crossedb ph vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4p crossedb db vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3n crossedb ph crossedn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4n crossedn db vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switch references onto the bottom plates
* lvt pairs, 10/20 um, below 400 ohm at 0.5 and 1.1 V (tables/tg_ron.csv)
xpp_n bp straight vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xpp_p bp straightb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xnn_n bn straight vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xnn_p bn straightb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xpn_n bp crossed vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xpn_p bp crossedb vrefn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xnp_n bn crossed vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xnp_p bn crossedb vrefp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
.ends kerbp_dac
