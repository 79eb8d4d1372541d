/* A made-up fragment of sky130_fd_sc_hd__nand3_4 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_hd_tt) {
  cell (sky130_fd_sc_hd__nand3_4) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A|!B|!C";
    }
  }
}
