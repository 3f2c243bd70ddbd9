/* pins and functions only: a design reads no timing tables */
library (oswirepath_fax1_pins) {
  cell (INVx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (FAx1_ASAP7_75t_R) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (CI) {
      direction : input;
    }
    pin (CON) {
      direction : output;
      function : "(!A * !B) + (!A * !CI) + (!B * !CI)";
    }
    pin (SN) {
      direction : output;
      function : "(!A * !B * !CI) + (!A * B * CI) + (A * !B * CI) + (A * B * !CI)";
    }
  }
}
