# slang refuses the lock detector's flip-flop with both an asynchronous set and reset
# (mdll_lock, quiet), so slang leaves mdll_lock a black box and the Yosys reader builds it.
# slang hands the black box its localparams as well, which the Yosys module does not take.
yosys read_verilog -overwrite -sv [file join [file dirname [info script]] .. rtl mdll_lock.sv]
foreach name {CAUSE_COUNT CAUSE_RAIL CAUSE_PHASE CAUSE_WINDOW CAUSE_REFERENCE CAUSE_WALK CAUSE_RUNAWAY CAUSE_SLIP AGE_BITS AGE_LIMIT} {
  yosys setparam -unset $name t:mdll_lock
}
yosys hierarchy -check -top $::env(DESIGN_NAME)
