library (mapping_garbled_cell) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pin (pad) {
      direction : inout;
      is_pad : true;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
  cell (sg13g2_IOPadOut4mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pin (c2p) {
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
    }
  }
}
