/* A cut-down kit Liberty: one register and a decoy cell, for the D pin reader */
library (kit_case) {
  capacitive_load_unit (1,pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (sg13g2_dlhq_1) {
    pin (D) {
      direction : "input";
      capacitance : 0.0031;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 46.7;
    pin (CLK) {
      direction : "input";
      capacitance : 0.0020;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
        }
      }
    }
  }
}
