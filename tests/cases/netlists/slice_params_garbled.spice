* ===========================================================================
* slice_params_garbled.spice  Parameter file with a line cut after its name
* ===========================================================================

.param vsw           = 0.500
.param vcm           = {0.5*vdd}
.param cell_current  = 19u
.param cell_nin_m
.param cell_nin_l    = 0.15
.param cell_ncas_m   = 10
.param cell_ncas_l   = 0.15
.param cell_pcas_m   = 6
.param cell_pcas_l   = 0.15
.param cell_pin_m    = 6
.param cell_pin_l    = 0.15
.param cell_cls_m    = 6
.param hold_current  = 13u
.param hold_nin_m    = 6
.param hold_nin_l    = 0.50
.param hold_ncas_m   = 6
.param hold_ncas_l   = 0.50
.param hold_pcas_m   = 5
.param hold_pcas_l   = 0.50
.param hold_pin_m    = 5
.param hold_pin_l    = 0.50
.param hold_cls_m    = 6
.param cbf_m         = 9
.param ch_m          = 3
.param boot_read_m   = 3
.param boot_reset_m  = 9
.param boot_flip_m   = 3
.param boot_out_m    = 8
.param boot_cap_m    = 4
.param boot_aux_m    = 1
.param reset_vg_m    = 7
.param hold_vg_m     = 3
.param write_m       = 4
.param mux_m         = 1
.param dump_m        = 1
.param refresh_m     = 1
.param gm_full_scale = 996.4n
.param gm_bias       = 747.3n
.param gm_nstack_m   = 14
.param gm_pstack_m   = 9
.param gm_l          = 1.00
