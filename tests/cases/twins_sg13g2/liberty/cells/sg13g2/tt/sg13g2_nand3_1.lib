/* A made-up fragment of sg13g2_nand3_1 at tt for the kit tests, its pins and functions only, its function written
   otherwise than hd's nand3_4 so that only the truth tables match. */
library (ecglitchwatch_sg13g2_tt) {
  cell (sg13g2_nand3_1) {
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
      function : "!(A&B&C)";
    }
  }
}
