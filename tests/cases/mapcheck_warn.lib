/* Mapping check case: a scan flop whose next_state lacks a closing parenthesis */
library (mapcheck_warn) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  cell (DFFQ) {
    area : 0.3;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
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
  cell (SDFQ) {
    area : 0.4;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SE * SI) + (!SE * D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (SE) {
      direction : input;
      capacitance : 0.5;
    }
    pin (SI) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
