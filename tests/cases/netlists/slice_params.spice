* ===========================================================================
* slice_params.spice  Sizes of the netlist cases
* ===========================================================================

* Sizes that the hand-written netlists of this folder carry. They are those
* of an earlier sizing and stay fixed, so that the cases do not follow a
* re-sizing.

.param vsw              = 0.500
.param vcm              = {0.5*vdd}
.param cell_current     = 36u
.param cell_nin_m       = 12
.param cell_nin_l       = 0.15
.param cell_ncas_m      = 12
.param cell_ncas_l      = 0.15
.param cell_pcas_m      = 10
.param cell_pcas_l      = 0.15
.param cell_pin_m       = 10
.param cell_pin_l       = 0.15
.param cell_cls_m       = 6
.param hold_current     = 25u
.param hold_nin_m       = 8
.param hold_nin_l       = 0.50
.param hold_ncas_m      = 8
.param hold_ncas_l      = 0.50
.param hold_pcas_m      = 6
.param hold_pcas_l      = 0.50
.param hold_pin_m       = 6
.param hold_pin_l       = 0.50
.param hold_cls_m       = 6
.param cbf_m            = 14
.param ch_m             = 3
.param boot_read_m      = 3
.param boot_reset_m     = 14
.param boot_flip_m      = 3
.param boot_out_m       = 8
.param boot_cap_m       = 12
.param boot_aux_m       = 1
.param boot_discharge_m = 3
.param reset_vg_m       = 10
.param hold_vg_m        = 3
.param write_m          = 4
.param mux_m            = 1
.param dump_m           = 1
.param refresh_m        = 1
.param gm_full_scale    = 1549.9n
.param gm_bias          = 1162.4n
.param gm_nstack_m      = 9
.param gm_pstack_m      = 5
.param gm_l             = 1.00
.param load_cell_vg     = 51f
.param load_cell_out    = 61f
.param load_node        = 91f
.param load_read_ch     = 24f
.param load_flip_ch     = 24f
.param load_hold_vg     = 14f
.param load_hold_out    = 26f
.param load_route       = 10f
