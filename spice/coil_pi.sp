.subckt coil_pi tp tn ct

* WINDINGS
lp tp xp 1n
rp xp ct 1.32
ln tn xn 1n
rn xn ct 1.32

* OXIDE AND SUBSTRATE
cop tp sp 40f
rsp sp 0 400
con tn sn 40f
rsn sn 0 400

.ends coil_pi
