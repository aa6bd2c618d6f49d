* Current-steering charge pump, Icp = N x 1 uA from binary-weighted units
.subckt charge_pump up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd vss

* REFERENCE DIODES
* Units are W=2u L=2u PMOS and W=1u L=2u NMOS, moderate inversion at 1 uA
* (about 0.48 V and 0.33 V of VGS at typical, nmos_gmid.csv and pmos_gmid.csv)
* so they need only about 0.12 V of headroom. L=2u for output resistance and matching.
xpdio icp_up icp_up vdd vdd sg13_lv_pmos w=2u l=2u ; bias sinks 1 uA here
xndio icp_dn icp_dn vss vss sg13_lv_nmos w=1u l=2u ; bias sources 1 uA here

* GROUP ENABLE
* The weight bits switch the unit gates rather than a series device, because a
* series switch would eat the 0.23 V left at vctrl 0.85 V on the slow corner.
xinv0 nb0 n0 vdd vss sg13g2_inv_1
xinv1 nb1 n1 vdd vss sg13g2_inv_1
xinv2 nb2 n2 vdd vss sg13g2_inv_1
xinv3 nb3 n3 vdd vss sg13g2_inv_1
xinv4 nb4 n4 vdd vss sg13g2_inv_1

xgun0 gu0 n0 icp_up vss sg13_lv_nmos w=0.5u l=0.13u ; gate switches carry no DC current
xgup0 gu0 nb0 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo0 gu0 n0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parks the gates at vdd when off
xgun1 gu1 n1 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup1 gu1 nb1 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo1 gu1 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun2 gu2 n2 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup2 gu2 nb2 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo2 gu2 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun3 gu3 n3 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup3 gu3 nb3 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo3 gu3 n3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xgun4 gu4 n4 icp_up vss sg13_lv_nmos w=0.5u l=0.13u
xgup4 gu4 nb4 icp_up vdd sg13_lv_pmos w=0.5u l=0.13u
xguo4 gu4 n4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

xgdn0 gd0 n0 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp0 gd0 nb0 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo0 gd0 nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; parks the gates at vss when off
xgdn1 gd1 n1 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp1 gd1 nb1 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo1 gd1 nb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn2 gd2 n2 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp2 gd2 nb2 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo2 gd2 nb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn3 gd3 n3 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp3 gd3 nb3 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo3 gd3 nb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xgdn4 gd4 n4 icp_dn vss sg13_lv_nmos w=0.5u l=0.13u
xgdp4 gd4 nb4 icp_dn vdd sg13_lv_pmos w=0.5u l=0.13u
xgdo4 gd4 nb4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* UP UNITS, 1 + 2 + 4 + 8 + 16
* Each group is one kit device with m, whose mismatch the kit scales as
* 1/sqrt(m w l), so it keeps the spread of its repeated units.
xu0 us gu0 vdd vdd sg13_lv_pmos w=2u l=2u
xu1 us gu1 vdd vdd sg13_lv_pmos w=2u l=2u m=2
xu2 us gu2 vdd vdd sg13_lv_pmos w=2u l=2u m=4
xu3 us gu3 vdd vdd sg13_lv_pmos w=2u l=2u m=8
xu4 us gu4 vdd vdd sg13_lv_pmos w=2u l=2u m=16

* DOWN UNITS, 1 + 2 + 4 + 8 + 16
xd0 ds gd0 vss vss sg13_lv_nmos w=1u l=2u
xd1 ds gd1 vss vss sg13_lv_nmos w=1u l=2u m=2
xd2 ds gd2 vss vss sg13_lv_nmos w=1u l=2u m=4
xd3 ds gd3 vss vss sg13_lv_nmos w=1u l=2u m=8
xd4 ds gd4 vss vss sg13_lv_nmos w=1u l=2u m=16

* UP SWITCH DRIVERS
* upb leads up by one gate delay at the PFD, so at the end of a pulse both
* UP switches were off together and the unit current went into us and then
* to dump, about 1 fC a cycle lost at the slow corner. The UP switches are
* therefore driven from local inverters that fall fast and rise slowly, so
* each UP switch turns on before its partner turns off. The DN pair keeps
* the PFD's drive, because its overlap at the end of a pulse costs nothing.
xguvn guv up vss vss sg13_lv_nmos w=1u l=0.13u ; strong pull-down
xguvp guv up vdd vdd sg13_lv_pmos w=0.3u l=0.3u ; weak pull-up
xgudn gud upb vss vss sg13_lv_nmos w=1u l=0.13u
xgudp gud upb vdd vdd sg13_lv_pmos w=0.3u l=0.3u

* STEERING
* The idle current flows into dump, which pump_amp holds at vctrl, so the
* source nodes do not move when a pulse starts.
xsuv vctrl guv us vdd sg13_lv_pmos w=2u l=0.13u ; about 1.5 kohm, 30 mV at 20 uA
xsud dump gud us vdd sg13_lv_pmos w=2u l=0.13u
xsdv vctrl dn ds vss sg13_lv_nmos w=1u l=0.13u
xsdd dump dnb ds vss sg13_lv_nmos w=1u l=0.13u

cwire_us us vss 10f ; drains of 31 units
cwire_ds ds vss 10f
cwire_guv guv vss 2f
cwire_gud gud vss 2f
cwire_vctrl vctrl vss 10f ; route to the filter and the VCO
.ends
