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
      capacitance : 0.00212756;
      rise_capacitance : 0.00212713;
      fall_capacitance : 0.00212799;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00208639;
      rise_capacitance : 0.00210921;
      fall_capacitance : 0.00206357;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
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
            "0.019854, 0.0237287, 0.0321255, 0.0503505, 0.0906749, 0.181063, 0.384883, 0.845097", \
            "0.0224223, 0.0262584, 0.0346678, 0.0529903, 0.0934604, 0.183925, 0.38785, 0.847986", \
            "0.0273865, 0.0310801, 0.0393721, 0.057749, 0.0983395, 0.188975, 0.392944, 0.853213", \
            "0.0346536, 0.039419, 0.0481486, 0.0663045, 0.106947, 0.197667, 0.401704, 0.861875", \
            "0.043438, 0.0498423, 0.0617253, 0.0819305, 0.122326, 0.213027, 0.41724, 0.877481", \
            "0.0540055, 0.0625836, 0.0785827, 0.105883, 0.149802, 0.240211, 0.444346, 0.904617", \
            "0.066817, 0.0779458, 0.0991242, 0.135851, 0.194399, 0.288395, 0.492031, 0.952164", \
            "0.0829551, 0.0970059, 0.124141, 0.172469, 0.251324, 0.371613, 0.576175, 1.03554", \
            "0.10381, 0.121323, 0.155388, 0.217201, 0.321442, 0.483518, 0.725267, 1.1826", \
            "0.131373, 0.153062, 0.195606, 0.273165, 0.406823, 0.622552, 0.948444, 1.44162" \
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
            "0.0170153, 0.0221457, 0.0337757, 0.0600219, 0.119348, 0.253236, 0.555524, 1.23894", \
            "0.0170177, 0.0221562, 0.0337802, 0.0600251, 0.119331, 0.253222, 0.555734, 1.23864", \
            "0.0186785, 0.0229984, 0.0337843, 0.0600298, 0.119341, 0.253217, 0.555482, 1.23895", \
            "0.0245841, 0.0278542, 0.036762, 0.0604095, 0.119347, 0.25322, 0.555623, 1.23882", \
            "0.0338963, 0.0383008, 0.0463455, 0.0659177, 0.119811, 0.25315, 0.555751, 1.23876", \
            "0.0466496, 0.0525857, 0.0635733, 0.082571, 0.128166, 0.253274, 0.555742, 1.23877", \
            "0.0642555, 0.0723602, 0.0874141, 0.112811, 0.15499, 0.263465, 0.555606, 1.2389", \
            "0.0891402, 0.0997429, 0.120043, 0.154835, 0.209457, 0.304119, 0.564394, 1.23881", \
            "0.126811, 0.139874, 0.16566, 0.212362, 0.287295, 0.399735, 0.62107, 1.24234", \
            "0.186779, 0.202052, 0.233451, 0.292733, 0.393678, 0.547007, 0.774987, 1.31155" \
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
            "0.0206289, 0.0242446, 0.0321863, 0.0496709, 0.0887147, 0.176467, 0.374566, 0.821835", \
            "0.022769, 0.0264209, 0.0344427, 0.0520509, 0.0911948, 0.179025, 0.377134, 0.824429", \
            "0.0269356, 0.0305565, 0.0386046, 0.0563181, 0.0955882, 0.183509, 0.381659, 0.828998", \
            "0.0331137, 0.0376542, 0.0462833, 0.0639799, 0.103355, 0.191384, 0.389619, 0.837009", \
            "0.0401414, 0.0461735, 0.0576452, 0.0778183, 0.117124, 0.205223, 0.40354, 0.85095", \
            "0.0478317, 0.055786, 0.0709423, 0.0976176, 0.14165, 0.229587, 0.427906, 0.875368", \
            "0.0557742, 0.0660947, 0.0859194, 0.120979, 0.178947, 0.272676, 0.470693, 0.918", \
            "0.0631156, 0.0763811, 0.101864, 0.147534, 0.223564, 0.344048, 0.54603, 0.992853", \
            "0.0678638, 0.0848485, 0.117445, 0.176037, 0.274996, 0.433207, 0.67824, 1.12428", \
            "0.0663273, 0.0877344, 0.129344, 0.204227, 0.331585, 0.537523, 0.859473, 1.35606" \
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
            "0.0158781, 0.0203941, 0.0305981, 0.0535861, 0.105542, 0.222769, 0.487823, 1.08615", \
            "0.015828, 0.0203758, 0.0305863, 0.0536032, 0.105546, 0.222853, 0.487778, 1.08607", \
            "0.0168245, 0.0208619, 0.0305547, 0.0536016, 0.105536, 0.222854, 0.487623, 1.08611", \
            "0.0213885, 0.0247181, 0.0329515, 0.0539489, 0.105561, 0.222841, 0.487775, 1.08627", \
            "0.0278927, 0.0323783, 0.0412441, 0.0589291, 0.106162, 0.222843, 0.487787, 1.08616", \
            "0.0378804, 0.0435175, 0.0542406, 0.0738454, 0.114269, 0.223101, 0.487779, 1.0862", \
            "0.0527462, 0.0598362, 0.0734202, 0.0976197, 0.139544, 0.233975, 0.487811, 1.08585", \
            "0.0753464, 0.0842262, 0.101285, 0.131962, 0.183827, 0.273542, 0.498549, 1.08625", \
            "0.110546, 0.121721, 0.143117, 0.181615, 0.247518, 0.355918, 0.555477, 1.09225", \
            "0.166863, 0.180715, 0.207516, 0.255805, 0.33868, 0.475649, 0.699504, 1.16548" \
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
            "0.0279299, 0.031694, 0.0399515, 0.0581026, 0.0984603, 0.188899, 0.392768, 0.852823", \
            "0.0304969, 0.0342877, 0.042595, 0.0608141, 0.101237, 0.191716, 0.39561, 0.855756", \
            "0.035309, 0.0390961, 0.0474221, 0.0656916, 0.106184, 0.196726, 0.400653, 0.860834", \
            "0.0443125, 0.0479775, 0.0562095, 0.0744371, 0.114954, 0.205552, 0.409516, 0.869703", \
            "0.0570232, 0.0619693, 0.0717273, 0.090139, 0.130512, 0.221078, 0.425051, 0.885294", \
            "0.0729359, 0.0795552, 0.0926326, 0.116457, 0.158176, 0.248453, 0.452307, 0.912544", \
            "0.0924049, 0.101179, 0.118638, 0.150694, 0.204749, 0.296856, 0.500192, 0.960189", \
            "0.116494, 0.127777, 0.150544, 0.193128, 0.265916, 0.381122, 0.584654, 1.0438", \
            "0.147432, 0.161586, 0.190409, 0.245328, 0.341865, 0.497098, 0.733752, 1.19089", \
            "0.188728, 0.206285, 0.242151, 0.311147, 0.435402, 0.641985, 0.960513, 1.45016" \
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
            "0.0242533, 0.0293853, 0.0410055, 0.0672597, 0.126625, 0.260632, 0.563112, 1.24624", \
            "0.0242481, 0.0293866, 0.0409926, 0.0672592, 0.126663, 0.260626, 0.563047, 1.24643", \
            "0.0243957, 0.02934, 0.0409822, 0.0672561, 0.126645, 0.260653, 0.562991, 1.24644", \
            "0.0277403, 0.0320136, 0.0422972, 0.0672677, 0.126659, 0.260657, 0.563208, 1.24645", \
            "0.037021, 0.0409965, 0.0494617, 0.0711992, 0.126846, 0.26057, 0.563232, 1.24638", \
            "0.0505598, 0.0559463, 0.066321, 0.0854353, 0.133661, 0.260656, 0.563011, 1.24645", \
            "0.0694825, 0.0768519, 0.0909403, 0.115409, 0.158316, 0.269628, 0.563232, 1.24643", \
            "0.0949906, 0.105161, 0.124595, 0.15815, 0.211845, 0.308186, 0.571243, 1.24649", \
            "0.1303, 0.143893, 0.170033, 0.216092, 0.289825, 0.401729, 0.625844, 1.24955", \
            "0.182244, 0.199505, 0.233445, 0.29472, 0.396013, 0.548925, 0.777114, 1.31683" \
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
            "0.0264639, 0.0300277, 0.0378912, 0.055306, 0.0942996, 0.182027, 0.380087, 0.827362", \
            "0.0288603, 0.0324726, 0.0404207, 0.0579388, 0.0970159, 0.184787, 0.3829, 0.830174", \
            "0.0327897, 0.0364293, 0.0444437, 0.0620735, 0.101264, 0.189131, 0.387263, 0.834557", \
            "0.0388349, 0.0428454, 0.0510968, 0.0688316, 0.108166, 0.196139, 0.394364, 0.8417", \
            "0.0467054, 0.0515489, 0.061291, 0.0803972, 0.11994, 0.208106, 0.406435, 0.85384", \
            "0.0559282, 0.0623091, 0.0747262, 0.0976536, 0.140312, 0.228804, 0.427378, 0.874909", \
            "0.0652738, 0.0739013, 0.0905433, 0.120282, 0.171502, 0.264689, 0.463753, 0.911571", \
            "0.0730116, 0.0847148, 0.107157, 0.146913, 0.21304, 0.322759, 0.52686, 0.975338", \
            "0.0765582, 0.0923082, 0.122385, 0.175438, 0.263124, 0.402448, 0.634013, 1.08604", \
            "0.0728897, 0.0934244, 0.132877, 0.202832, 0.318704, 0.501901, 0.788672, 1.2777" \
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
            "0.0158953, 0.0204075, 0.0305942, 0.0536028, 0.105575, 0.222822, 0.487693, 1.08612", \
            "0.0159091, 0.0204093, 0.0305971, 0.0536028, 0.105577, 0.222757, 0.487815, 1.08615", \
            "0.0160949, 0.0204957, 0.0306076, 0.0535826, 0.105555, 0.222838, 0.48778, 1.08603", \
            "0.0181716, 0.0221087, 0.0315114, 0.0537046, 0.105537, 0.222758, 0.487822, 1.08616", \
            "0.023052, 0.0270912, 0.0358855, 0.0561706, 0.105893, 0.222848, 0.487779, 1.08613", \
            "0.0314334, 0.0359169, 0.045284, 0.0649946, 0.110273, 0.223095, 0.487791, 1.08615", \
            "0.0447907, 0.0501153, 0.060922, 0.0822889, 0.125858, 0.229377, 0.487814, 1.0862", \
            "0.0661931, 0.0725354, 0.0853906, 0.110171, 0.15716, 0.25374, 0.494752, 1.0862", \
            "0.101154, 0.108418, 0.123582, 0.153116, 0.207727, 0.310212, 0.529354, 1.09088", \
            "0.156397, 0.16478, 0.182991, 0.218846, 0.284617, 0.402477, 0.62583, 1.13543" \
          );
        }
      }
    }
  }
}
