/* A made-up fragment of sky130_fd_sc_hd__fa_1 at tt for the kit tests, its pins and functions only. */
library (ecglitchwatch_hd_tt) {
  cell (sky130_fd_sc_hd__fa_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CIN) {
      direction : input;
    }
    pin (COUT) {
      direction : output;
      function : "(A&B)|(A&CIN)|(B&CIN)";
    }
    pin (SUM) {
      direction : output;
      function : "(!A&!B&CIN)|(!A&B&!CIN)|(A&!B&!CIN)|(A&B&CIN)";
    }
  }
}
