# WE_TAP as tap and end cap
# -distance D puts a row's taps 2 D apart, staggered by D between rows, so that every site
# stays within D of a tap in its own row.
tapcell -distance $::env(TAP_DISTANCE_UM) \
  -tapcell_master $::env(TAP_CELL_NAME) \
  -endcap_master $::env(TAP_CELL_NAME)
