Slow clamp under PRBS7: both front ends released from a tie with set mean errors, both drivers running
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

* Reference lines at their data-mode levels, vmid +- a V / 2, through the ladder's output
* resistance and decoupling. Each RefL line starts at its die's tie level, the class (0, 0) level
* plus the die's set error, and steps to its data level just after the release.
vrefhl refhl_s 0 dc {vdd/2+half_echo}
vrefll refll_s 0 pwl(0 {vdd/2-half_echo-far_step/2+error_l} {t_release+0.5n} {vdd/2-half_echo-far_step/2+error_l}
+ {t_release+1n} {vdd/2-half_echo})
vvmidl vmidl_s 0 dc {vdd/2}
vrefhr refhr_s 0 dc {vdd/2+half_echo}
vreflr reflr_s 0 pwl(0 {vdd/2-half_echo-far_step/2+error_r} {t_release+0.5n} {vdd/2-half_echo-far_step/2+error_r}
+ {t_release+1n} {vdd/2-half_echo})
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

* controls: RefL tie released at t_release, RefH tie and fast leg off, slicers not clocked
vtiell_src tiell_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
vtielr_src tielr_s 0 pwl(0 {vdd} {t_release} {vdd} {t_release+edge} 0)
rtiell_src tiell_s tiell 200
rtielr_src tielr_s tielr 200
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

* both dies' front ends and drivers, trims at 0
xfel txpl padl vmidl ibl fastl tiehl tiell refhl refll 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qn0l qn1l qp0l qp1l vddl 0 rx_frontend
xfer txpr padr vmidr ibr fastr tiehr tielr refhr reflr 0 0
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
* At reltol 1e-3 the mean current at tt came within 0.07 nA of a run at 1e-5. The nodes' means over
* a period move by up to 1.7 mV between step caps of 20, 50, 100 and 200 ps at ss_hot, so the cap
* stays at 50 ps, the closest to 20 ps there. wrdata's default eight digits print the femtosecond
* steps that ngspice takes at some PWL corners as repeated times, which the bench refuses.
tran 20p $&t_stop 0 50p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata clamp.txt v(padl) v(padr) v(vmidl) v(vmidr) v(txpl) v(txpr)
.endc
.end
