# Constraints of the pipeline stage

# The stage has no clock. Its handshake is bounded by path delays from every
# input to every output instead.
current_design spk_pipeline_stage

set stage_max_delay 1.5
set output_load 0.005

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load $output_load [all_outputs]
set_max_delay $stage_max_delay -from [all_inputs] -to [all_outputs]
