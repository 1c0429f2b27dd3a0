# ==============================================================================
# synth_keep.tcl : early as the last select ahead of the trim register
# ==============================================================================

# early arrives late in the cycle from the front end's sample flop. Its muxes
# are moved to a module of their own, kept through synthesis, so that neither
# ABC nor the enable extraction merges them into the trial logic and early
# passes one gate.
select -set early_select w:early {%co:+[S]} {t:$mux} %i
submod -name duiq_cal_select @early_select
