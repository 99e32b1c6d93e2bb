* kerbp OTA 1

.subckt kerbp_ota1 inp inn outp outn vcm vcmi p1 p1b p2 p2b ibn vdda vss
xcore inp inn outp outn vcm vcmi p1 p1b p2 p2b ibn vdda vss
+ xnp xnn gnp gnn xpp xpn gpp gpn vrn vrp vbp vbpc cm cm kerbp_ota1_core

* gain boosters, reference on the + input
xbnp vrn xnp gnp vbp vdda vss kerbp_boost_n
xbnn vrn xnn gnn vbp vdda vss kerbp_boost_n
xbpp vrp xpp gpp ibn vbp vbpc vdda vss kerbp_boost_p
xbpn vrp xpn gpn ibn vbp vbpc vdda vss kerbp_boost_p

* estimated wiring and common-mode capacitor bottom plates
cwop outp vss 12f
cwon outn vss 12f
cwgnp gnp vss 3f
cwgnn gnn vss 3f
cwgpp gpp vss 3f
cwgpn gpn vss 3f
cwxnp xnp vss 5f
cwxnn xnn vss 5f
cwxpp xpp vss 5f
cwxpn xpn vss 5f
.ends kerbp_ota1
