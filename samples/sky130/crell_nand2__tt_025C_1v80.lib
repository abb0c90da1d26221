/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand2__tt_025C_1v80") {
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
  cell ("crell_nand2") {
    area : 2.409;
    cell_leakage_power : 0.2523;
    leakage_power () {
      value : 1.88786e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.000204889;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.000158709;
      when : "A&!B";
    }
    leakage_power () {
      value : 1.00882;
      when : "A&B";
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
      capacitance : 0.00214214;
      rise_capacitance : 0.00214178;
      fall_capacitance : 0.00214249;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00210012;
      rise_capacitance : 0.00211545;
      fall_capacitance : 0.00208478;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.15;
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
            "0.0198354, 0.0237079, 0.032098, 0.0503113, 0.0906258, 0.18096, 0.384688, 0.844634", \
            "0.0224159, 0.0262375, 0.03464, 0.0529698, 0.0934247, 0.183859, 0.387644, 0.847617", \
            "0.0273856, 0.0310737, 0.0393586, 0.0577001, 0.0982878, 0.188853, 0.39272, 0.852736", \
            "0.0346434, 0.0393992, 0.0481381, 0.0662798, 0.106889, 0.197583, 0.401559, 0.861627", \
            "0.0434383, 0.0498368, 0.0617071, 0.0818963, 0.122251, 0.212959, 0.417037, 0.87721", \
            "0.054007, 0.0625785, 0.0785816, 0.105842, 0.149744, 0.240113, 0.444154, 0.904348", \
            "0.0668023, 0.0779365, 0.0991278, 0.135834, 0.194354, 0.288278, 0.491833, 0.951905", \
            "0.0829234, 0.0969599, 0.124111, 0.17249, 0.251345, 0.371457, 0.575986, 1.03532", \
            "0.10379, 0.1213, 0.155372, 0.217191, 0.321425, 0.483529, 0.724844, 1.18207", \
            "0.131326, 0.153033, 0.195507, 0.273104, 0.406837, 0.62259, 0.948261, 1.44104" \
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
            "0.0170014, 0.0221344, 0.0337469, 0.0599717, 0.119247, 0.253014, 0.55525, 1.23787", \
            "0.0170039, 0.0221365, 0.0337473, 0.0599731, 0.119248, 0.253014, 0.55525, 1.23787", \
            "0.0186937, 0.0229984, 0.0337609, 0.0599738, 0.11925, 0.253014, 0.555251, 1.23787", \
            "0.0246215, 0.0278824, 0.0367393, 0.0603614, 0.119251, 0.253018, 0.555252, 1.23787", \
            "0.0339122, 0.038295, 0.0462935, 0.065839, 0.119679, 0.253016, 0.555252, 1.23787", \
            "0.0466338, 0.0525454, 0.0634935, 0.0823939, 0.127929, 0.253058, 0.555252, 1.23787", \
            "0.0641561, 0.0722457, 0.0872657, 0.112543, 0.154637, 0.263139, 0.555252, 1.23787", \
            "0.0890259, 0.099552, 0.119795, 0.154547, 0.209003, 0.303528, 0.563669, 1.23787", \
            "0.126655, 0.139585, 0.165315, 0.211892, 0.286673, 0.398773, 0.619748, 1.24086", \
            "0.186471, 0.201783, 0.233026, 0.29201, 0.392792, 0.545818, 0.773508, 1.30878" \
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
            "0.0206257, 0.0242408, 0.0321786, 0.0496648, 0.0887, 0.176438, 0.374478, 0.821668", \
            "0.0227655, 0.0264189, 0.0344401, 0.0520446, 0.0911836, 0.178986, 0.377059, 0.824265", \
            "0.0269301, 0.0305503, 0.0386005, 0.0563098, 0.0955769, 0.183473, 0.381598, 0.828829", \
            "0.0330956, 0.0376389, 0.0462715, 0.0639714, 0.103344, 0.191354, 0.389553, 0.836822", \
            "0.0401456, 0.0461795, 0.0576463, 0.0778056, 0.117124, 0.205213, 0.403495, 0.850816", \
            "0.0478421, 0.0558054, 0.0709797, 0.0976179, 0.141633, 0.229597, 0.427899, 0.875259", \
            "0.0557937, 0.0661184, 0.0859378, 0.121044, 0.178927, 0.272663, 0.4707, 0.917992", \
            "0.0631401, 0.076398, 0.101924, 0.147565, 0.223724, 0.344033, 0.546043, 0.992858", \
            "0.0678848, 0.0848364, 0.117519, 0.176157, 0.275184, 0.433451, 0.678202, 1.12434", \
            "0.0662567, 0.0877501, 0.129385, 0.204353, 0.331601, 0.537964, 0.859733, 1.356" \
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
            "0.0158676, 0.0203839, 0.0305736, 0.0535596, 0.105487, 0.222655, 0.487379, 1.08527", \
            "0.0158332, 0.020371, 0.0305754, 0.0535606, 0.105487, 0.222655, 0.487379, 1.08527", \
            "0.0168405, 0.0208556, 0.0305456, 0.0535703, 0.105492, 0.222657, 0.48738, 1.08527", \
            "0.021489, 0.0247628, 0.0329627, 0.0539167, 0.105497, 0.222662, 0.487382, 1.08527", \
            "0.0279115, 0.0324215, 0.0412276, 0.0588746, 0.106027, 0.222662, 0.487382, 1.08527", \
            "0.0378992, 0.0434566, 0.0541775, 0.073749, 0.114085, 0.222863, 0.487382, 1.08527", \
            "0.0526601, 0.0597307, 0.0732665, 0.0974195, 0.139308, 0.233569, 0.487382, 1.08527", \
            "0.0751904, 0.0840477, 0.101063, 0.131655, 0.18357, 0.27303, 0.497715, 1.08527", \
            "0.110339, 0.121447, 0.142782, 0.181199, 0.246992, 0.355232, 0.554347, 1.09065", \
            "0.166548, 0.180294, 0.207018, 0.255211, 0.337969, 0.474968, 0.69835, 1.16302" \
          );
        }
      }
      timing () {
        related_pin : "B";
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
            "0.0279306, 0.0316934, 0.039951, 0.0580984, 0.0984504, 0.188876, 0.3927, 0.852721", \
            "0.0304989, 0.034288, 0.0425952, 0.0608136, 0.10123, 0.1917, 0.395547, 0.855579", \
            "0.0353026, 0.0390902, 0.047414, 0.0656813, 0.10617, 0.1967, 0.400585, 0.860636", \
            "0.0443058, 0.0479669, 0.0561937, 0.0744208, 0.114932, 0.205517, 0.409447, 0.869511", \
            "0.0570156, 0.0619607, 0.0717207, 0.0901267, 0.130499, 0.221057, 0.425009, 0.885123", \
            "0.072934, 0.0795469, 0.0926307, 0.116449, 0.158154, 0.24843, 0.452277, 0.912337", \
            "0.0924132, 0.101164, 0.118632, 0.150687, 0.204744, 0.296812, 0.500169, 0.960025", \
            "0.116495, 0.127762, 0.150528, 0.193111, 0.265908, 0.381106, 0.58457, 1.04364", \
            "0.147428, 0.161559, 0.190368, 0.245292, 0.341839, 0.497096, 0.73367, 1.19064", \
            "0.188695, 0.206251, 0.242117, 0.311103, 0.435337, 0.641942, 0.960521, 1.44991" \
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
            "0.0242358, 0.0293631, 0.0409707, 0.0672149, 0.126571, 0.260487, 0.562916, 1.24575", \
            "0.0242352, 0.0293671, 0.0409731, 0.0672158, 0.126572, 0.260488, 0.562916, 1.24575", \
            "0.0243971, 0.0293344, 0.0409761, 0.0672194, 0.126575, 0.260488, 0.562917, 1.24575", \
            "0.0277654, 0.032051, 0.0422878, 0.067239, 0.126578, 0.260491, 0.562918, 1.24575", \
            "0.0370414, 0.0410022, 0.0494324, 0.0711084, 0.126717, 0.260491, 0.562918, 1.24575", \
            "0.0505228, 0.0559039, 0.0662653, 0.0853319, 0.133496, 0.260497, 0.562918, 1.24575", \
            "0.069398, 0.0767992, 0.0908086, 0.115205, 0.158038, 0.26932, 0.562917, 1.24575", \
            "0.094887, 0.105055, 0.12444, 0.157933, 0.211511, 0.30775, 0.57057, 1.24575", \
            "0.13016, 0.143651, 0.16977, 0.215886, 0.289579, 0.401157, 0.624962, 1.24845", \
            "0.18196, 0.199271, 0.233077, 0.294243, 0.395496, 0.548091, 0.776237, 1.31498" \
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
            "0.026465, 0.0300282, 0.0378893, 0.0552999, 0.0942841, 0.181995, 0.380022, 0.827206", \
            "0.0288637, 0.0324745, 0.0404189, 0.057932, 0.097, 0.184762, 0.382815, 0.830011", \
            "0.0328081, 0.0364435, 0.0444512, 0.0620762, 0.101258, 0.189098, 0.387193, 0.83441", \
            "0.0388467, 0.0428524, 0.0511037, 0.0688291, 0.108154, 0.196111, 0.394276, 0.841528", \
            "0.0467114, 0.0515515, 0.0612752, 0.080371, 0.119906, 0.208052, 0.406342, 0.85366", \
            "0.0559586, 0.0623304, 0.0747362, 0.0976117, 0.140239, 0.228723, 0.427248, 0.874699", \
            "0.0653213, 0.0739445, 0.0905796, 0.120297, 0.171402, 0.264538, 0.463561, 0.911292", \
            "0.0730741, 0.0847769, 0.107213, 0.146959, 0.213037, 0.322548, 0.526576, 0.974972", \
            "0.0766211, 0.0923762, 0.122463, 0.17552, 0.263193, 0.402388, 0.633623, 1.08559", \
            "0.0729217, 0.0934785, 0.132968, 0.202953, 0.318846, 0.502038, 0.788378, 1.27698" \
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
            "0.0158925, 0.0203954, 0.0305772, 0.0535601, 0.105487, 0.222655, 0.487379, 1.08527", \
            "0.0159093, 0.0204001, 0.0305787, 0.0535623, 0.105487, 0.222655, 0.487379, 1.08527", \
            "0.0161173, 0.0205091, 0.0306084, 0.0535668, 0.105493, 0.222657, 0.48738, 1.08527", \
            "0.0182391, 0.022142, 0.031523, 0.0536854, 0.105503, 0.222662, 0.487382, 1.08527", \
            "0.0230848, 0.0271287, 0.0358876, 0.0561297, 0.105824, 0.222661, 0.487382, 1.08527", \
            "0.0314404, 0.0359005, 0.0452385, 0.0648709, 0.110148, 0.22292, 0.487382, 1.08527", \
            "0.0447512, 0.0500689, 0.0608737, 0.0821025, 0.125568, 0.229095, 0.487383, 1.08527", \
            "0.0661159, 0.0724272, 0.0852908, 0.110056, 0.156974, 0.253208, 0.494166, 1.08527", \
            "0.100988, 0.10825, 0.123426, 0.152945, 0.207491, 0.309533, 0.52845, 1.08999", \
            "0.156146, 0.164564, 0.182691, 0.218541, 0.284243, 0.401575, 0.623896, 1.13375" \
          );
        }
      }
    }
  }
}
