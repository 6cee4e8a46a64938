* ----------------------------------------------------------------------------
* environment.sp    LNA with its board, package and mixer load
* ----------------------------------------------------------------------------
* Included by every deck bench. The bench adds the LNA instance, the supply
* source on board_vdd, the en and pd_en drivers on en_drive and pd_drive, and
* either the balanced source (balun_source) or its own port injection on
* plane_p and plane_n. The model bench includes lna.spice and board.sp itself.

.include ../circuit/lna_core.spice
.include ../circuit/lna.spice
.include board.sp
