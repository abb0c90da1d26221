/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_inv__tt_025C_1v80") {
  technology ( \
    "cmos" \
  );
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1.0, \
    "pf" \
  );
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  voltage_map ( \
    "VSS", \
    0.0 \
  );
  voltage_map ( \
    "KAPWR", \
    1.8 \
  );
  voltage_map ( \
    "LOWLVPWR", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPWRIN", \
    1.8 \
  );
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("crell_delay_template") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
    );
  }
  cell ("crell_inv") {
    area : 1.2045;
    cell_leakage_power : 1.34556;
    leakage_power () {
      value : 8.08437e-05;
      when : "!A";
    }
    leakage_power () {
      value : 2.69103;
      when : "A";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00216138;
      rise_capacitance : 0.00216218;
      fall_capacitance : 0.00216058;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.15;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0147768, 0.0181137, 0.0253655, 0.0411307, 0.0760277, 0.154221, 0.330547, 0.728689", \
            "0.0173826, 0.020616, 0.0277941, 0.0435979, 0.0785959, 0.156883, 0.333296, 0.731362", \
            "0.02156, 0.0254108, 0.0324113, 0.0481277, 0.0831679, 0.161534, 0.338006, 0.736224", \
            "0.0261092, 0.0312861, 0.0405074, 0.0564044, 0.0913529, 0.169774, 0.346271, 0.744554", \
            "0.0309213, 0.0379149, 0.0503913, 0.0708592, 0.106006, 0.184277, 0.360868, 0.759126", \
            "0.03563, 0.0448004, 0.0614931, 0.0891704, 0.132135, 0.210056, 0.386373, 0.784615", \
            "0.0400512, 0.0515418, 0.0730956, 0.11005, 0.168072, 0.25583, 0.431442, 0.829364", \
            "0.0436141, 0.0577611, 0.0846835, 0.132241, 0.209921, 0.327595, 0.51115, 0.908088", \
            "0.0448885, 0.0622067, 0.0952759, 0.15478, 0.255541, 0.413874, 0.648429, 1.04683", \
            "0.0411031, 0.0621825, 0.102737, 0.176065, 0.302665, 0.510203, 0.826839, 1.29196" \
          );
        }
        rise_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0113973, 0.01589, 0.0260561, 0.0490371, 0.100915, 0.218008, 0.482735, 1.0804", \
            "0.0119554, 0.0159682, 0.0260673, 0.049041, 0.100924, 0.217987, 0.482544, 1.07981", \
            "0.0152815, 0.0184324, 0.0269339, 0.0490422, 0.100934, 0.218081, 0.482698, 1.08024", \
            "0.0212769, 0.0251221, 0.0317558, 0.0507303, 0.100925, 0.217994, 0.48275, 1.08039", \
            "0.0287864, 0.0338365, 0.0428283, 0.0588372, 0.103077, 0.218076, 0.482538, 1.08039", \
            "0.0389256, 0.0459318, 0.0581419, 0.0780014, 0.115338, 0.21964, 0.482751, 1.08048", \
            "0.0527673, 0.0619948, 0.0788162, 0.105871, 0.147447, 0.236247, 0.482895, 1.08049", \
            "0.0733404, 0.0846981, 0.106369, 0.143535, 0.200003, 0.286317, 0.501578, 1.08047", \
            "0.106034, 0.119283, 0.145628, 0.193713, 0.271489, 0.384942, 0.575241, 1.09435", \
            "0.15994, 0.174941, 0.205618, 0.264275, 0.366348, 0.523301, 0.74878, 1.19431" \
          );
        }
        cell_fall ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.0129406, 0.0153521, 0.0205336, 0.0317898, 0.0567646, 0.11281, 0.239242, 0.524849", \
            "0.0156059, 0.0180047, 0.0232248, 0.0345531, 0.0595944, 0.115694, 0.242202, 0.527783", \
            "0.0195512, 0.0226112, 0.0281138, 0.0394826, 0.0646024, 0.120765, 0.247291, 0.532874", \
            "0.0242861, 0.0284208, 0.0358651, 0.0482825, 0.0734151, 0.129639, 0.256204, 0.541783", \
            "0.0301089, 0.0355964, 0.0455637, 0.0622083, 0.0890433, 0.145203, 0.271776, 0.557431", \
            "0.0373391, 0.0445444, 0.0576925, 0.0798783, 0.115026, 0.172673, 0.299139, 0.584684", \
            "0.0463351, 0.0557485, 0.0729254, 0.102146, 0.148945, 0.220577, 0.347164, 0.632453", \
            "0.05748, 0.0696615, 0.09204, 0.130159, 0.191779, 0.287278, 0.431744, 0.716272", \
            "0.0714004, 0.0870013, 0.115917, 0.165469, 0.246023, 0.372027, 0.564068, 0.863589", \
            "0.0891463, 0.108799, 0.145641, 0.209691, 0.314424, 0.479717, 0.733763, 1.11564" \
          );
        }
        fall_transition ("crell_delay_template") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001129, 0.002551, 0.005762, 0.01302, 0.0294, 0.06641, 0.15" \
          );
          values ( \
            "0.00690451, 0.00971944, 0.0160957, 0.0305013, 0.0631066, 0.136642, 0.302783, 0.678282", \
            "0.00740579, 0.00989513, 0.0160953, 0.0305102, 0.0631006, 0.136622, 0.302841, 0.678286", \
            "0.0100225, 0.012008, 0.0170965, 0.0305154, 0.0630879, 0.13663, 0.302816, 0.678269", \
            "0.0139641, 0.0166952, 0.0216015, 0.0327356, 0.0631225, 0.13662, 0.302797, 0.678032", \
            "0.0196987, 0.0232925, 0.0297961, 0.0407243, 0.0664104, 0.136647, 0.302862, 0.678248", \
            "0.028224, 0.0328985, 0.0413734, 0.0556806, 0.0792485, 0.140355, 0.302782, 0.678218", \
            "0.0413234, 0.0473048, 0.0582016, 0.0767846, 0.106763, 0.159322, 0.305476, 0.678076", \
            "0.0617993, 0.0695049, 0.0834868, 0.107306, 0.146284, 0.207742, 0.33083, 0.678503", \
            "0.0944772, 0.104193, 0.122192, 0.152857, 0.202971, 0.282767, 0.407617, 0.707125", \
            "0.148092, 0.159911, 0.182718, 0.222273, 0.286518, 0.389418, 0.551252, 0.818296" \
          );
        }
      }
    }
  }
}
