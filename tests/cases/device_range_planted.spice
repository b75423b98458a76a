* deliberate test netlist: devices the range test must refuse, beside some it must pass
.subckt planted vdda vss a b c
* refused
xlong_n a b vss vss sg13_hv_nmos w=1.5u l=20u
xlong_p a b vdda vdda sg13_hv_pmos w=2.25u l=15u
xwide a b vss vss sg13_hv_nmos w=12u l=1u
xwide_fingers a b vss vss sg13_hv_pmos w=48u l=2u ng=4
xshort_n a b vss vss sg13_hv_nmos w=1u l=0.42u
xnarrow_p a b vdda vdda sg13_hv_pmos w=0.25u l=1u
xcontinued a b vss vss sg13_hv_nmos
+ w=0.5u l=30u
xmeters a b vss vss sg13_hv_nmos w=1e-6 l=1.1e-5
* passed
xunit_a a b c vss sg13_hv_nmos w=1.5u l=10u
xunit_b c b vss vss sg13_hv_nmos w=1.5u l=10u
xshort_p a b vdda vdda sg13_hv_pmos w=1u l=0.4u
xfingered a b vss vss sg13_hv_nmos w=48u l=10u ng=5
xedge a b vss vss sg13_hv_nmos w=10u l=0.45u
xcap a b cap_cmim w=36u l=36u
xres a b rsil w=0.5u l=1140u
.ends planted
