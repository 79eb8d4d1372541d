/* A made-up fragment of sky130_fd_sc_hdll__inv_8 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_hdll_tt) {
  cell (sky130_fd_sc_hdll__inv_8) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
