* linearity: static INL and DNL, both ranges

.include ../spice/duidac_core.sp
.include static_codes.inc
.end
