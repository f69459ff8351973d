# offset between these decks and the sign-off's at grid points, as a share of the bound
set_refinement -offset_share 0.11 \
    -offset_run "make check on commit 3cf49c2: worst 0.0529, lpflow_inputiso1p_1 SLEEP to X cell_rise at 122.5 ps and 164.8 fF"
