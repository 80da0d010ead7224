* Bond model: victim, two neighbour electrodes and the clock pair, both dies
* Node names end in l (die L) or r (die R). cnode is the victim's 150 fF less the slicer inputs,
* which the lane bench measures at each corner (R5).

.subckt bond padl padr nal nbl nar nbr ckpl cknl ckpr cknr params: cnode=133f
xdata padl padr nal nbl nar nbr bond_data cnode={cnode}
xclock ckpl cknl ckpr cknr bond_clock
.ends bond

.subckt bond_data padl padr nal nbl nar nbr params: cnode=133f

* face-to-face coupling, one capacitor a pair
cc_data padl padr {bond_cc}
cc_na   nal  nar  {bond_cc}
cc_nb   nbl  nbr  {bond_cc}

* victim node to ground, pad and wiring
cg_padl padl 0 {cnode}
cg_padr padr 0 {cnode}

* neighbours to ground, their own slicers included
cg_nal nal 0 150f
cg_nbl nbl 0 150f
cg_nar nar 0 150f
cg_nbr nbr 0 150f

* victim to each neighbour on its die
cx_al padl nal 10f
cx_bl padl nbl 10f
cx_ar padr nar 10f
cx_br padr nbr 10f

* each neighbour's outer neighbour is held
cx_alo nal 0 10f
cx_blo nbl 0 10f
cx_aro nar 0 10f
cx_bro nbr 0 10f
.ends bond_data

.subckt bond_clock ckpl cknl ckpr cknr
cc_ckp ckpl ckpr {bond_cc}
cc_ckn cknl cknr {bond_cc}
cg_ckpl ckpl 0 150f
cg_cknl cknl 0 150f
cg_ckpr ckpr 0 150f
cg_cknr cknr 0 150f
.ends bond_clock

* Aggressor electrode: a tx_driver through its own C_D onto a neighbour node. The 100 Mohm to vmid
* stands in for that slice's clamp (tau about 40 us, like the victim's slow leg).
.subckt aggressor s node vmid vdd vss params: cd_w=11.5u cd_l=11.5u
xdrv s txp vdd vss tx_driver
xcd txp node cap_cmim w={cd_w} l={cd_l}
rhold node vmid 100meg
.ends aggressor
