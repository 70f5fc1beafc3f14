* array: static DNL of the drawn array alone, both ranges

* the array is the cell under test; the bias, level stages and regulator are its sources
.include ../spice/dac_bias.sp
.include ../spice/dac_lvl.sp
.include ../spice/dac_reg.sp
.include ../spice/duidac_core.sp
.param lin_ranges = 2
.include static_codes.inc
.end
