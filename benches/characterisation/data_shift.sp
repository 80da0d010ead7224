Release and data shift: both nodes tied to RefL at the restore level, released, then PRBS7 on both drivers
.include header.spice
.include cells.spice
.include ../bond.spice
.include ../bench_cells.spice
.include params.spice
.options klu rshunt=1e13 reltol={reltol}
.csparam vdd={vdd}

* supplies
vvddl vddl 0 dc {vdd}
vvddr vddr 0 dc {vdd}
vvddb vddb 0 dc {vdd}

* RefH at vmid + a V / 2 and RefL at the restore level vmid - (a + b) V / 2, through the ladder's
* output resistance and decoupling
vrefhl refhl_s 0 dc {vdd/2+half_echo}
vrefll refll_s 0 dc {vdd/2-tie_level}
vvmidl vmidl_s 0 dc {vdd/2}
vrefhr refhr_s 0 dc {vdd/2+half_echo}
vreflr reflr_s 0 dc {vdd/2-tie_level}
vvmidr vmidr_s 0 dc {vdd/2}
rrefhl refhl_s refhl 3.7k
rrefll refll_s refll 3.7k
rvmidl vmidl_s vmidl 3.7k
rrefhr refhr_s refhr 3.7k
rreflr reflr_s reflr 3.7k
rvmidr vmidr_s vmidr 3.7k
xcrefhl refhl 0 cap_cmim w=25.8u l=25.8u
xcrefll refll 0 cap_cmim w=25.8u l=25.8u
xcvmidl vmidl 0 cap_cmim w=25.8u l=25.8u
xcrefhr refhr 0 cap_cmim w=25.8u l=25.8u
xcreflr reflr 0 cap_cmim w=25.8u l=25.8u
xcvmidr vmidr 0 cap_cmim w=25.8u l=25.8u

* controls: RefL tie released at t_release between two evaluation pulses, RefH tie and fast leg off
vtiell_src tiell_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
vtielr_src tielr_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
rtiell_src tiell_s tiell 1k
rtielr_src tielr_s tielr 1k
vtiehl_src tiehl_s 0 dc 0
vtiehr_src tiehr_s 0 dc 0
rtiehl_src tiehl_s tiehl 1k
rtiehr_src tiehr_s tiehr 1k
vfastl_src fastl_s 0 dc 0
vfastr_src fastr_s 0 dc 0
rfastl_src fastl_s fastl 1k
rfastr_src fastr_s fastr 1k
iibl vddb ibl dc {ibias}
iibr vddb ibr dc {ibias}

* Evaluation pulses of both phases, shared by both dies, with clk_delay's rising edge (10 %, 50 % and
* 90 % of the supply at -ev_lead, 0 and ev_lag) and a 50 ps fall, every clock period from ev_first
vev0 ev0_s 0 pwl(0 0 {ev_first-1.25*ev_lead} 0 {ev_first-ev_lead} {0.1*vdd} {ev_first} {0.5*vdd}
+ {ev_first+ev_lag} {0.9*vdd} {ev_first+1.25*ev_lag} {vdd} {ev_first+ev_width-25p} {vdd}
+ {ev_first+ev_width+25p} 0 {ev_first-1.25*ev_lead+period} 0) r={ev_first-1.25*ev_lead}
vev1 ev1_s 0 pwl(0 0 {ev_first+ui-1.25*ev_lead} 0 {ev_first+ui-ev_lead} {0.1*vdd} {ev_first+ui} {0.5*vdd}
+ {ev_first+ui+ev_lag} {0.9*vdd} {ev_first+ui+1.25*ev_lag} {vdd} {ev_first+ui+ev_width-25p} {vdd}
+ {ev_first+ui+ev_width+25p} 0 {ev_first+ui-1.25*ev_lead+period} 0) r={ev_first+ui-1.25*ev_lead}
rev0 ev0_s ev0 100
rev1 ev1_s ev1 100

* both dies' front ends and drivers, trims at 0
xfel txpl padl vmidl ibl fastl tiehl tiell refhl refll ev0 ev1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qn0l qn1l qp0l qp1l vddl 0 rx_frontend
xfer txpr padr vmidr ibr fastr tiehr tielr refhr reflr ev0 ev1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qn0r qn1r qp0r qp1r vddr 0 rx_frontend
xdrvl sl txpl vddl 0 tx_driver
xdrvr sr txpr vddr 0 tx_driver

* driver inputs, filled with PRBS7 by prbs7_drivers.spice
vsl_src sl_s 0 dc 0
vsr_src sr_s 0 dc 0
rsl_src sl_s sl 200
rsr_src sr_s sr 200

* bond, and the neighbour electrodes held at 0
xbd padl padr nal nbl nar nbr bond_data cnode={cnode}
vvmidb vmidb 0 dc {vdd/2}
xagla agla nal vmidb vddb 0 aggressor
xaglb aglb nbl vmidb vddb 0 aggressor
xagra agra nar vmidb vddb 0 aggressor
xagrb agrb nbr vmidb vddb 0 aggressor
vagla agla 0 dc 0
vaglb aglb 0 dc 0
vagra agra 0 dc 0
vagrb agrb 0 dc 0

.include prbs7_drivers.spice

.control
* A 50 ps cap moved release_shift by 0.02 mV and data_shift by 0.03 mV at tt against 20 ps, with
* 31% fewer steps.
tran 5p $&t_stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata shift.txt v(padl) v(txpl) v(txpr) v(ev0) v(ev1)
.endc
.end
