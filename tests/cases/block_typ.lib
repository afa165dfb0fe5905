library (block_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  cell (hc_inv_x1) {
    area : 7.8624;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (hc_th22_static_x1) {
    area : 31.4496;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th22_semistatic_x1) {
    area : 20.9664;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th22_loop_x1) {
    area : 41.9328;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th34w22_static_x1) {
    area : 57.6576;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (C) {
      direction : input;
      capacitance : 0.006;
    }
    pin (D) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th34w22_semistatic_x1) {
    area : 47.1744;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (C) {
      direction : input;
      capacitance : 0.006;
    }
    pin (D) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th34w22_loop_x1) {
    area : 68.1408;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (C) {
      direction : input;
      capacitance : 0.006;
    }
    pin (D) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_buf_x2) {
    area : 18.3456;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  cell (hc_tiehi) {
    area : 7.8624;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
  cell (hc_tielo) {
    area : 7.8624;
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
  cell (hc_inv_x4) {
    area : 20.9664;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (hc_th22_semistatic_x4) {
    area : 62.8992;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
  cell (hc_th22_loop_x4) {
    area : 81.2448;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
    }
  }
}
