/* A made-up fragment of sky130_fd_sc_hd__xor2_1 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_hd_tt) {
  cell (sky130_fd_sc_hd__xor2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(!A&B)|(A&!B)";
    }
  }
}
