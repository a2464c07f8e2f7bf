/* Mapping check case: one D flop with QN only */
library (mapcheck_qn) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  cell (DFFQN) {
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
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
}
