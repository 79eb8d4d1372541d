/* A made-up fragment of sg13g2_inv_8 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_sg13g2_tt) {
  cell (sg13g2_inv_8) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
