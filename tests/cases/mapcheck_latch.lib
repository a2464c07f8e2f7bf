/* Mapping check case: a latch and no flop */
library (mapcheck_latch) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  cell (DLATQ) {
    area : 0.2;
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
