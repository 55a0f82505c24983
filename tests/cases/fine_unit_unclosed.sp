.subckt dco_fine_unit node ctl vdd vss
Cunit node plate {1.2f*cap_scale} m=1
Nswitch plate ctl vss vss nmos_lvt l=20n nfin=1
