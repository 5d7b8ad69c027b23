model/line_equations.sv
model/model_parameters.sv
model/bitline.sv
model/reference_line.sv
model/timing_column.sv
model/sense_amp.sv
model/precharge.sv
model/write_driver.sv
model/out_latch.sv
model/energy.sv
model/column.sv
model/logram_model.sv
