# offset between these decks and the sign-off's at grid points, as a share of the bound
set_refinement -offset_share 0.11 \
    -offset_run "make check on commit 6957e69: worst 0.1042, lpflow_lsbuf_lh_hl_isowell_tap_1 rise_transition at tt_025C_1v60_hv1v95, 10 ps and 50.86 fF"
