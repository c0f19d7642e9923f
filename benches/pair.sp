* ABBA pairs: gate-voltage difference of the two halves at equal drain currents
* Each half is held at its drain voltage by a high-gain loop around its gate, so both
* halves carry the same forced current and any gate difference is the pair's offset.

.param id_rf=0.475m vd_rf=0.4 id_quad=0.2375m vd_quad=0.8 loop=1e4

vsup sup 0 {vdd}

* RF pair
xrf da_rf ga_rf db_rf gb_rf 0 0 pair_rf
ia_rf sup da_rf dc {id_rf}
ib_rf sup db_rf dc {id_rf}
vref_rf ref_rf 0 dc {vd_rf}
ea_rf ga_rf 0 da_rf ref_rf {loop}
eb_rf gb_rf 0 db_rf ref_rf {loop}

* quad pair
xquad da_q ga_q db_q gb_q 0 0 pair_quad
ia_q sup da_q dc {id_quad}
ib_q sup db_q dc {id_quad}
vref_q ref_q 0 dc {vd_quad}
ea_q ga_q 0 da_q ref_q {loop}
eb_q gb_q 0 db_q ref_q {loop}

.control
op
let offset_rf = (v(ga_rf) - v(gb_rf)) * 1e6
let offset_quad = (v(ga_q) - v(gb_q)) * 1e6
let offset_uv = abs(offset_rf)
print offset_uv
let offset_uv = abs(offset_quad)
print offset_uv
let offset_rf_signed_uv = offset_rf
let offset_quad_signed_uv = offset_quad
let vgs_rf = v(ga_rf)
let vgs_quad = v(ga_q)
let vds_error_mv = (v(da_rf) - v(ref_rf)) * 1e3
print offset_rf_signed_uv offset_quad_signed_uv vgs_rf vgs_quad vds_error_mv
.endc
.end
