MAMRIS gate record check: the generated include played back by ngspice
* ============================================================================
* gate_record_check.sp   Playback of tests/cases/gate_records.inc
* ============================================================================

* The records start at trec and repeat once.  An idle D2 gives signoff
* sim a cell to bind, and plays no part in the check.

.param trec=1m tstop=6.5m tmax=2u
.csparam tstop_s={tstop}
.csparam tmax_s={tmax}

.include $ROOT/tests/cases/gate_records.inc

Vdd       vdd     0       {vdd}
Ib        ib      0       20n
Xidle     0 0 vdd ib g2 0 adiode_lo

.control
set num_threads=1
set numdgt=15
tran 1u $&tstop_s 0 $&tmax_s
wrdata playback.dat v(rec_g1) v(rec_g2) v(rec_b)
let points = length(time)
print points
.endc

.end
