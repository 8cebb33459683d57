* current-steering charge pump with replica matching, gear and trim
.subckt charge_pump up dn out ibias gear trim1 trim0 vdd vss

* reference diode, ibias flows in from the bias block
Nd ibias ibias vss vss nmos_rvt l=80n nfin=10 ; 10 uA at 1 uA a fin, long for output resistance
Cbn ibias vss {0.5p*cap_scale}

* control inverters
Ngi1 gearb gear vdd vdd pmos_rvt l=20n nfin=1 ; static controls, minimum
Ngi2 gearb gear vss vss nmos_rvt l=20n nfin=1
Nti1 trim1b trim1 vdd vdd pmos_rvt l=20n nfin=1
Nti2 trim1b trim1 vss vss nmos_rvt l=20n nfin=1
Nti3 trim0b trim0 vdd vdd pmos_rvt l=20n nfin=1
Nti4 trim0b trim0 vss vss nmos_rvt l=20n nfin=1

* NMOS sinks, 1 uA a fin: 17 base, 3 for trim0, 6 for trim1, three times that with gear
* trim1 trim0 = 00, 01, 10, 11 give 0.85, 1.0, 1.15, 1.3 of 20 uA, so 01 is nominal.
Nnb sn ibias vss vss nmos_rvt l=80n nfin=17
Nnt0 sn gnt0 vss vss nmos_rvt l=80n nfin=3
Nnt1 sn gnt1 vss vss nmos_rvt l=80n nfin=6
Nng sn gng vss vss nmos_rvt l=80n nfin=51
Nngt0 sn gngt0 vss vss nmos_rvt l=80n nfin=9
Nngt1 sn gngt1 vss vss nmos_rvt l=80n nfin=18

* NMOS sink gate switches
Nsnt0a gnt0 trim0 ibias vss nmos_rvt l=20n nfin=1 ; no DC current, minimum
Nsnt0b gnt0 trim0b vss vss nmos_rvt l=20n nfin=1
Nsnt1a gnt1 trim1 ibias vss nmos_rvt l=20n nfin=1
Nsnt1b gnt1 trim1b vss vss nmos_rvt l=20n nfin=1
Nsnga gng gear ibias vss nmos_rvt l=20n nfin=1
Nsngb gng gearb vss vss nmos_rvt l=20n nfin=1
Nsngt0a gngt0 gear xngt0 vss nmos_rvt l=20n nfin=1
Nsngt0b xngt0 trim0 ibias vss nmos_rvt l=20n nfin=1
Nsngt0c gngt0 gearb vss vss nmos_rvt l=20n nfin=1
Nsngt0d gngt0 trim0b vss vss nmos_rvt l=20n nfin=1
Nsngt1a gngt1 gear xngt1 vss nmos_rvt l=20n nfin=1
Nsngt1b xngt1 trim1 ibias vss nmos_rvt l=20n nfin=1
Nsngt1c gngt1 gearb vss vss nmos_rvt l=20n nfin=1
Nsngt1d gngt1 trim1b vss vss nmos_rvt l=20n nfin=1

* PMOS sources, twice the NMOS fins so that vbp sits near mid-supply
Npb sp vbp vdd vdd pmos_rvt l=80n nfin=34
Npt0 sp gpt0 vdd vdd pmos_rvt l=80n nfin=6
Npt1 sp gpt1 vdd vdd pmos_rvt l=80n nfin=12
Npg sp gpg vdd vdd pmos_rvt l=80n nfin=102
Npgt0 sp gpgt0 vdd vdd pmos_rvt l=80n nfin=18
Npgt1 sp gpgt1 vdd vdd pmos_rvt l=80n nfin=36

* PMOS source gate switches
Nspt0a gpt0 trim0b vbp vdd pmos_lvt l=20n nfin=1 ; LVT to pass vbp near 0.35 V with its gate at vss
Nspt0b gpt0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Nspt1a gpt1 trim1b vbp vdd pmos_lvt l=20n nfin=1
Nspt1b gpt1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Nspga gpg gearb vbp vdd pmos_lvt l=20n nfin=1
Nspgb gpg gear vdd vdd pmos_rvt l=20n nfin=1
Nspgt0a gpgt0 gearb xpgt0 vdd pmos_lvt l=20n nfin=1
Nspgt0b xpgt0 trim0b vbp vdd pmos_lvt l=20n nfin=1
Nspgt0c gpgt0 gear vdd vdd pmos_rvt l=20n nfin=1
Nspgt0d gpgt0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Nspgt1a gpgt1 gearb xpgt1 vdd pmos_lvt l=20n nfin=1
Nspgt1b xpgt1 trim1b vbp vdd pmos_lvt l=20n nfin=1
Nspgt1c gpgt1 gear vdd vdd pmos_rvt l=20n nfin=1
Nspgt1d gpgt1 trim1 vdd vdd pmos_rvt l=20n nfin=1

* switch drivers
* Each switch pair gets true and complement through one inverter and one always-on
* transmission gate, so that all four gates move together and up and dn see the same delay.
Nui1 upb up vdd vdd pmos_rvt l=20n nfin=4 ; about 10 ps edges on a 22-fin switch gate
Nui2 upb up vss vss nmos_rvt l=20n nfin=3
Nut1 upd vdd up vss nmos_rvt l=20n nfin=3 ; same strength as the inverter beside it
Nut2 upd vss up vdd pmos_rvt l=20n nfin=4
Ndi1 dnb dn vdd vdd pmos_rvt l=20n nfin=4
Ndi2 dnb dn vss vss nmos_rvt l=20n nfin=3
Ndt1 dnd vdd dn vss nmos_rvt l=20n nfin=3
Ndt2 dnd vss dn vdd pmos_rvt l=20n nfin=4

* steering switches
* SLVT because at the ends of the vctrl range the switches see only 0.2 V of gate drive.
* The 22 and 25 fins balance the charge that the two sides inject at turn-on and turn-off.
* At 15 and 10 fins the net charge per cycle put the lock point 6 ps away from zero skew.
Nwu out upb sp vdd pmos_slvt l=20n nfin=22
Nwud dum upd sp vdd pmos_slvt l=20n nfin=22
Nwd out dnd sn vss nmos_slvt l=20n nfin=25
Nwdd dum dnb sn vss nmos_slvt l=20n nfin=25

* replica branch, one fifth of the nominal current
Nrp rp vbp vdd vdd pmos_rvt l=80n nfin=8 ; source and switches scaled from the main branch
Nrpw rep vss rp vdd pmos_slvt l=20n nfin=4
Nrnw rep vdd rn vss nmos_slvt l=20n nfin=5
Nrn rn ibias vss vss nmos_rvt l=80n nfin=4

* matching amplifier, drives vbp until the replica node equals out
Nma1 mam rep mat vss nmos_slvt l=40n nfin=4 ; SLVT pair in weak inversion works from 0.2 to 0.5 V input
Nma2 vbp out mat vss nmos_slvt l=40n nfin=4
Nma3 mam mam vdd vdd pmos_rvt l=40n nfin=2 ; puts vbp near 0.35 V at balance
Nma4 vbp mam vdd vdd pmos_rvt l=40n nfin=2
Nma5 mat ibias vss vss nmos_rvt l=80n nfin=5 ; 5 uA tail
Cbp vbp vdd {0.5p*cap_scale} ; dominant pole of the replica loop

* dummy-node buffer, holds dum at out
* It can source or sink only its 5 uA tail, so dum runs to a rail while up or dn is held.
* Pulses at lock are short and Cdum carries them. With RVT loads dum sat 12 mV below out
* at vctrl = 0.5 V, and the charge shared at each switching moved the lock point by 4 ps.
Nba1 bam out bat vss nmos_slvt l=40n nfin=4
Nba2 dum dum bat vss nmos_slvt l=40n nfin=4
Nba3 bam bam vdd vdd pmos_slvt l=40n nfin=2 ; SLVT keeps the input pair saturated up to 0.5 V
Nba4 dum bam vdd vdd pmos_slvt l=40n nfin=2
Nba5 bat ibias vss vss nmos_rvt l=80n nfin=5
Cdum dum vss {100f*cap_scale} ; absorbs the steered current during a pulse

* wire loads
Cw1 gearb vss {0.15f*cap_scale}
Cw2 trim1b vss {0.15f*cap_scale}
Cw3 trim0b vss {0.15f*cap_scale}
Cw4 sn vss {0.15f*cap_scale}
Cw5 sp vss {0.15f*cap_scale}
Cw6 gnt0 vss {0.15f*cap_scale}
Cw7 gnt1 vss {0.15f*cap_scale}
Cw8 gng vss {0.15f*cap_scale}
Cw9 gngt0 vss {0.15f*cap_scale}
Cw10 gngt1 vss {0.15f*cap_scale}
Cw11 xngt0 vss {0.15f*cap_scale}
Cw12 xngt1 vss {0.15f*cap_scale}
Cw13 gpt0 vss {0.15f*cap_scale}
Cw14 gpt1 vss {0.15f*cap_scale}
Cw15 gpg vss {0.15f*cap_scale}
Cw16 gpgt0 vss {0.15f*cap_scale}
Cw17 gpgt1 vss {0.15f*cap_scale}
Cw18 xpgt0 vss {0.15f*cap_scale}
Cw19 xpgt1 vss {0.15f*cap_scale}
Cw20 vbp vss {0.15f*cap_scale}
Cw21 upb vss {0.15f*cap_scale}
Cw22 dnb vss {0.15f*cap_scale}
Cw31 upd vss {0.15f*cap_scale}
Cw32 dnd vss {0.15f*cap_scale}
Cw23 dum vss {0.15f*cap_scale}
Cw24 rp vss {0.15f*cap_scale}
Cw25 rn vss {0.15f*cap_scale}
Cw26 rep vss {0.15f*cap_scale}
Cw27 mam vss {0.15f*cap_scale}
Cw28 mat vss {0.15f*cap_scale}
Cw29 bam vss {0.15f*cap_scale}
Cw30 bat vss {0.15f*cap_scale}
.ends charge_pump
