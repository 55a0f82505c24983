* The cells of bench dco_merge
.include "/layout/extracted/dco_fine_unit.sp"
.include "/layout/extracted/dco_stage.sp"
