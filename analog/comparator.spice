* comparator: continuous-time preamplifier, master latch on phi1, slave latch on phi2
.subckt comparator vdda vss inp inn phi1 phi1b phi2 phi2b q qb vbn vbp
* vbp is not used, the tail takes vbn

* Every node that can switch between clock edges carries about 50 fF, and both latches
* hold through keepers 20 um long, each two 10u devices in series. A decision late in
* phi1 then spans a few of ngspice's time steps, no Newton iterate runs far past a rail,
* and no latch loop is fast enough to settle on the wrong side within one 25 ns step.

* preamplifier
xtaila tail vbn tail_mid vss sg13_hv_nmos w=9u l=10u $ 1.5 uA, six vbn units in one stack since it need not match
xtailb tail_mid vbn vss vss sg13_hv_nmos w=9u l=10u
xin_p pre_p inp tail vss sg13_hv_nmos w=8u l=1.5u $ weak inversion at 0.75 uA, 12 um2 for about 3 mV pair offset sigma
xin_n pre_n inn tail vss sg13_hv_nmos w=8u l=1.5u $ matches xin_p
xload_p pre_p pre_p vdda vdda sg13_hv_pmos w=2u l=2u $ diode load
xload_n pre_n pre_n vdda vdda sg13_hv_pmos w=2u l=2u $ matches xload_p
xcross_p pre_p pre_n vdda vdda sg13_hv_pmos w=1.7u l=2u $ 0.85 of the diode, so the diodes carry 6.7 times the pair's current difference
xcross_n pre_n pre_p vdda vdda sg13_hv_pmos w=1.7u l=2u $ matches xcross_p

* gain stage
xcopy_p gain pre_p vdda vdda sg13_hv_pmos w=2u l=2u $ copies the xload_p current
xcopy_n mirror pre_n vdda vdda sg13_hv_pmos w=2u l=2u $ copies the xload_n current
xmirror_d mirror mirror vss vss sg13_hv_nmos w=1u l=2u $ mirror diode
xmirror_o gain mirror vss vss sg13_hv_nmos w=1u l=2u $ matches xmirror_d
xgain_cap gain vss cap_cmim w=2.5u l=2.5u $ 10 fF, small enough for a 2 mV decision in phi1 after a rail

* decision
xdec_n dec gain vss vss sg13_hv_nmos w=0.45u l=2u $ long for a gentle first stage
xdec_p dec gain vdda vdda sg13_hv_pmos w=1u l=2u $ balanced against the nMOS
xdec_cap dec vss cap_cmim w=5.7u l=5.7u $ 50 fF
xsharp_n sharp dec vss vss sg13_hv_nmos w=0.45u l=1u $ overdrives the master keeper through the switch
xsharp_p sharp dec vdda vdda sg13_hv_pmos w=1u l=1u $ balanced against the nMOS
xsharp_cap sharp vss cap_cmim w=5.7u l=5.7u $ 50 fF

* master latch
xmin_n m phi1 sharp vss sg13_hv_nmos w=0.45u l=0.45u $ minimum switch
xmin_p m phi1b sharp vdda sg13_hv_pmos w=0.45u l=0.45u $ minimum switch
xm_cap m vss cap_cmim w=5.7u l=5.7u $ 50 fF, holds m through the keeper's slow response
xmi_n mb m vss vss sg13_hv_nmos w=0.45u l=1u $ feeds the keeper only
xmi_p mb m vdda vdda sg13_hv_pmos w=1u l=1u $ balanced against the nMOS
xmfb_na m mb mfb_n_mid vss sg13_hv_nmos w=0.45u l=10u $ keeper, 0.45u/20u in two, loses to xsharp through the switch
xmfb_nb mfb_n_mid mb vss vss sg13_hv_nmos w=0.45u l=10u
xmfb_pa m mb mfb_p_mid vdda sg13_hv_pmos w=0.45u l=10u $ keeper, loses to xsharp through the switch
xmfb_pb mfb_p_mid mb vdda vdda sg13_hv_pmos w=0.45u l=10u
xmout_n m_out m vss vss sg13_hv_nmos w=0.45u l=1u $ drives the slave, outside the keeper loop so the slave cannot disturb m
xmout_p m_out m vdda vdda sg13_hv_pmos w=1u l=1u $ balanced against the nMOS
xmout_cap m_out vss cap_cmim w=5.7u l=5.7u $ 50 fF

* slave latch
* The slave switch opens on the slow phi2 ramp, so s swings slowly. sb squares it up,
* and q and qb are both taken after sb, one stage apart. The slave opens 11 to 25 ns
* after a CLK edge, when ngspice's time steps have grown again, so sb and q_in carry
* capacitance like the other nodes that switch between clock edges.
xsa_n s phi2 m_out vss sg13_hv_nmos w=1u l=0.45u $ switch
xsa_p s phi2b m_out vdda sg13_hv_pmos w=2.5u l=0.45u $ wider than its nMOS so s rises as fast as it falls
xs_cap s vss cap_cmim w=5.7u l=5.7u $ 50 fF
xsb_n sb s vss vss sg13_hv_nmos w=0.45u l=0.45u $ minimum, light load
xsb_p sb s vdda vdda sg13_hv_pmos w=1u l=0.45u $ balanced against the nMOS
xsb_cap sb vss cap_cmim w=4.4u l=4.4u $ 32 fF, spreads the slave's flip over a few time steps
xqin_n q_in sb vss vss sg13_hv_nmos w=0.45u l=0.45u $ minimum, adds only a short delay to the q path
xqin_p q_in sb vdda vdda sg13_hv_pmos w=1u l=0.45u $ balanced against the nMOS
xqin_cap q_in vss cap_cmim w=4.4u l=4.4u $ 32 fF, as xsb_cap
xsfb_na s q sfb_n_mid vss sg13_hv_nmos w=0.45u l=10u $ keeper on q, 0.45u/20u in two, so sb drives the qb stage alone
xsfb_nb sfb_n_mid q vss vss sg13_hv_nmos w=0.45u l=10u
xsfb_pa s q sfb_p_mid vdda sg13_hv_pmos w=0.45u l=10u $ keeper, loses to xmout through the switch
xsfb_pb sfb_p_mid q vdda vdda sg13_hv_pmos w=0.45u l=10u

* outputs
xq_n q q_in vss vss sg13_hv_nmos w=1.3u l=0.45u $ drives 40 fF of DAC switch gates within 1 ns
xq_p q q_in vdda vdda sg13_hv_pmos w=2.5u l=0.45u $ about 2:1 against the nMOS, edges within 0.4 ns of qb over corners
xqb_n qb sb vss vss sg13_hv_nmos w=1.3u l=0.45u $ same as xq_n, for matched edges
xqb_p qb sb vdda vdda sg13_hv_pmos w=2.5u l=0.45u $ same as xq_p, for matched edges
.ends comparator
