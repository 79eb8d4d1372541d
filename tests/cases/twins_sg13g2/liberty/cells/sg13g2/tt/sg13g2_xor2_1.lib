/* A made-up fragment of sg13g2_xor2_1 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_sg13g2_tt) {
  cell (sg13g2_xor2_1) {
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
