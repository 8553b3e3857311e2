.model nmos_lvt bsimcmg_va type = 1
.model pmos_lvt bsimcmg_va type = -1
