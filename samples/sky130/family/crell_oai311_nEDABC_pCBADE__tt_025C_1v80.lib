/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_oai311_nEDABC_pCBADE__tt_025C_1v80") {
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
  cell ("crell_oai311_nEDABC_pCBADE") {
    area : 5.7816;
    cell_leakage_power : 1.35029;
    leakage_power () {
      value : 7.59705e-06;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.69115e-05;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 1.67538e-05;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 0.000125151;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.16923e-06;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.366e-05;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.09134e-05;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 8.07221;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.15362e-06;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.366e-05;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.09306e-05;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 6.74775;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.15049e-06;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.36553e-05;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.0968e-05;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 5.4475;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 9.17391e-06;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.36553e-05;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 8.09103e-05;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 6.63762;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 9.15049e-06;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 6.35601e-05;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 8.10664e-05;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 5.44751;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 9.20514e-06;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 6.37022e-05;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 8.09259e-05;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 5.44207;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 9.15205e-06;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 6.37006e-05;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 8.09259e-05;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 5.41341;
      when : "A&B&C&D&E";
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
      capacitance : 0.00209704;
      rise_capacitance : 0.00211115;
      fall_capacitance : 0.00208293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00195512;
      rise_capacitance : 0.00197092;
      fall_capacitance : 0.00193932;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00178484;
      rise_capacitance : 0.0018047;
      fall_capacitance : 0.00176498;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00211508;
      rise_capacitance : 0.00213682;
      fall_capacitance : 0.00209334;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00215937;
      rise_capacitance : 0.00215875;
      fall_capacitance : 0.00215999;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(D&E&(A|B|C))";
      max_capacitance : 0.0607678;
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
            "0.139002, 0.149405, 0.172397, 0.222951, 0.334694, 0.583576, 1.14267, 2.4027", \
            "0.141242, 0.151658, 0.17467, 0.22525, 0.337015, 0.585911, 1.14501, 2.40505", \
            "0.145163, 0.155606, 0.17867, 0.229311, 0.341139, 0.590077, 1.1492, 2.40929", \
            "0.151394, 0.161869, 0.184993, 0.235734, 0.347669, 0.596694, 1.15586, 2.41599", \
            "0.161018, 0.171502, 0.194655, 0.245473, 0.357536, 0.606703, 1.16597, 2.42615", \
            "0.175856, 0.186306, 0.209436, 0.260254, 0.372397, 0.621705, 1.1811, 2.44138", \
            "0.196659, 0.20791, 0.232253, 0.283555, 0.395699, 0.645103, 1.20468, 2.46508", \
            "0.219255, 0.232076, 0.259623, 0.317, 0.434385, 0.683996, 1.24374, 2.50434", \
            "0.243543, 0.258611, 0.290745, 0.356978, 0.489466, 0.751849, 1.31153, 2.57202", \
            "0.275225, 0.292982, 0.330666, 0.407636, 0.559757, 0.854359, 1.4324, 2.69146" \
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
            "0.117637, 0.131342, 0.162164, 0.231687, 0.388525, 0.742641, 1.54113, 3.342", \
            "0.11771, 0.13134, 0.162124, 0.231714, 0.388682, 0.74246, 1.54112, 3.34297", \
            "0.117676, 0.131344, 0.162169, 0.231715, 0.388721, 0.742596, 1.54043, 3.34393", \
            "0.117672, 0.131266, 0.162177, 0.231706, 0.388476, 0.742201, 1.54088, 3.34393", \
            "0.117652, 0.131324, 0.162068, 0.231642, 0.388645, 0.742415, 1.54124, 3.34372", \
            "0.119634, 0.132903, 0.162941, 0.231726, 0.388716, 0.742458, 1.54121, 3.34354", \
            "0.130714, 0.143131, 0.171601, 0.237489, 0.389997, 0.742618, 1.54058, 3.3439", \
            "0.155185, 0.168063, 0.196729, 0.25922, 0.403821, 0.745122, 1.54126, 3.34344", \
            "0.195944, 0.209678, 0.239838, 0.305504, 0.44711, 0.770043, 1.5435, 3.34352", \
            "0.255658, 0.270927, 0.304443, 0.376067, 0.526935, 0.844163, 1.57927, 3.34339" \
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
            "0.0778827, 0.084119, 0.0976129, 0.126459, 0.18849, 0.324182, 0.626611, 1.30648", \
            "0.0804989, 0.0867327, 0.10023, 0.129079, 0.19111, 0.326803, 0.629237, 1.3091", \
            "0.0851063, 0.0913463, 0.104853, 0.133713, 0.195752, 0.331452, 0.633895, 1.31377", \
            "0.0924745, 0.0987236, 0.112246, 0.141143, 0.20321, 0.338931, 0.641384, 1.32127", \
            "0.104007, 0.110236, 0.123761, 0.152698, 0.214832, 0.350609, 0.653098, 1.33298", \
            "0.122222, 0.128586, 0.142212, 0.171042, 0.233252, 0.369132, 0.671686, 1.35163", \
            "0.148063, 0.155006, 0.169832, 0.200628, 0.263823, 0.399863, 0.702552, 1.38256", \
            "0.183654, 0.191713, 0.20871, 0.243368, 0.312872, 0.45267, 0.755675, 1.43587", \
            "0.228894, 0.239154, 0.260517, 0.302825, 0.383443, 0.538316, 0.848038, 1.52858", \
            "0.282879, 0.296401, 0.324554, 0.379723, 0.481268, 0.662488, 1.00262, 1.69028" \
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
            "0.0618853, 0.0689917, 0.084862, 0.12014, 0.19913, 0.376863, 0.778809, 1.68699", \
            "0.0618196, 0.0689484, 0.0848323, 0.120146, 0.199088, 0.376853, 0.778776, 1.68699", \
            "0.0617558, 0.0689009, 0.0847897, 0.120112, 0.199114, 0.376925, 0.778761, 1.68626", \
            "0.0616361, 0.0687851, 0.0847266, 0.120104, 0.199114, 0.376908, 0.778825, 1.68646", \
            "0.0615959, 0.0686799, 0.0845249, 0.119999, 0.199073, 0.376853, 0.778736, 1.68687", \
            "0.0643247, 0.0710618, 0.0864029, 0.120905, 0.199013, 0.376891, 0.778781, 1.68644", \
            "0.0730709, 0.0798219, 0.0947375, 0.127488, 0.202788, 0.37717, 0.778972, 1.68692", \
            "0.0905378, 0.0973789, 0.112526, 0.145753, 0.218193, 0.384962, 0.779058, 1.68693", \
            "0.123345, 0.130773, 0.146838, 0.180953, 0.254157, 0.4139, 0.790911, 1.68644", \
            "0.179226, 0.18793, 0.206467, 0.244222, 0.320554, 0.48108, 0.838159, 1.70032" \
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
            "0.125439, 0.135837, 0.158826, 0.209377, 0.321114, 0.56999, 1.12907, 2.38915", \
            "0.127236, 0.137647, 0.160654, 0.211219, 0.322976, 0.571864, 1.13094, 2.39104", \
            "0.13072, 0.141154, 0.164196, 0.214819, 0.326621, 0.57554, 1.13465, 2.39475", \
            "0.136655, 0.147121, 0.170223, 0.220926, 0.332819, 0.58181, 1.14098, 2.40111", \
            "0.146506, 0.156997, 0.18014, 0.230935, 0.342951, 0.592064, 1.15131, 2.41146", \
            "0.163519, 0.173972, 0.197126, 0.248008, 0.360177, 0.609475, 1.16886, 2.42907", \
            "0.188672, 0.200514, 0.225869, 0.277862, 0.390207, 0.639746, 1.19938, 2.45979", \
            "0.220147, 0.234081, 0.263633, 0.323951, 0.443205, 0.693031, 1.25287, 2.51342", \
            "0.258465, 0.27547, 0.311354, 0.383567, 0.522934, 0.787355, 1.34715, 2.60764", \
            "0.304312, 0.324906, 0.36851, 0.456723, 0.625313, 0.934508, 1.51381, 2.77336" \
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
            "0.117703, 0.131338, 0.162172, 0.23169, 0.388721, 0.742608, 1.54138, 3.34391", \
            "0.117649, 0.131344, 0.162137, 0.231712, 0.388599, 0.742643, 1.54136, 3.34389", \
            "0.117647, 0.131343, 0.162177, 0.231719, 0.388691, 0.742405, 1.54125, 3.3436", \
            "0.117639, 0.131346, 0.162129, 0.231651, 0.388628, 0.742523, 1.54119, 3.34342", \
            "0.117699, 0.131372, 0.162188, 0.231715, 0.388627, 0.742418, 1.54119, 3.34387", \
            "0.122218, 0.135089, 0.164462, 0.231922, 0.388708, 0.742458, 1.54122, 3.34365", \
            "0.138614, 0.150119, 0.177229, 0.240818, 0.390818, 0.742594, 1.54114, 3.34386", \
            "0.169737, 0.182825, 0.210973, 0.27048, 0.409026, 0.745402, 1.54135, 3.34185", \
            "0.215847, 0.230919, 0.262847, 0.329288, 0.465161, 0.775323, 1.5428, 3.3438", \
            "0.276486, 0.294632, 0.333729, 0.412998, 0.567351, 0.869996, 1.58247, 3.3429" \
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
            "0.0771926, 0.0831715, 0.096399, 0.125547, 0.190236, 0.334872, 0.660515, 1.39523", \
            "0.0800856, 0.086086, 0.0993395, 0.128524, 0.193244, 0.337897, 0.663566, 1.39821", \
            "0.084906, 0.0909448, 0.104267, 0.133532, 0.19833, 0.343039, 0.66871, 1.40344", \
            "0.0925202, 0.0986166, 0.112041, 0.141452, 0.206398, 0.351213, 0.67696, 1.41171", \
            "0.10442, 0.110566, 0.1241, 0.15369, 0.218861, 0.363865, 0.689719, 1.42452", \
            "0.12306, 0.129503, 0.143389, 0.173142, 0.238564, 0.383839, 0.709899, 1.44476", \
            "0.149214, 0.156503, 0.172096, 0.204575, 0.271453, 0.417062, 0.743434, 1.47857", \
            "0.18422, 0.19317, 0.211922, 0.249748, 0.324669, 0.474352, 0.801168, 1.53655", \
            "0.227531, 0.2393, 0.263726, 0.311568, 0.400956, 0.568756, 0.901712, 1.63761", \
            "0.278575, 0.294467, 0.327274, 0.390723, 0.505388, 0.705539, 1.07272, 1.81383" \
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
            "0.0516385, 0.0591213, 0.0759814, 0.113885, 0.199408, 0.392117, 0.827162, 1.8094", \
            "0.0516408, 0.0591104, 0.0759835, 0.113889, 0.199411, 0.392107, 0.827082, 1.80881", \
            "0.05164, 0.0591171, 0.0759804, 0.11389, 0.199408, 0.392118, 0.826977, 1.80921", \
            "0.0516373, 0.0591035, 0.0759798, 0.113906, 0.199408, 0.392109, 0.827028, 1.80911", \
            "0.0517939, 0.0592096, 0.075991, 0.113903, 0.199341, 0.39212, 0.826911, 1.80886", \
            "0.0552493, 0.0622302, 0.0782502, 0.114957, 0.199416, 0.392106, 0.827135, 1.80891", \
            "0.0652928, 0.0723835, 0.0880703, 0.122623, 0.20323, 0.392076, 0.827157, 1.80925", \
            "0.0847833, 0.0922325, 0.108526, 0.143793, 0.220309, 0.399615, 0.827191, 1.80897", \
            "0.11928, 0.127709, 0.145683, 0.183047, 0.261327, 0.430455, 0.837614, 1.80935", \
            "0.176661, 0.186788, 0.207985, 0.250487, 0.333909, 0.505912, 0.885564, 1.81864" \
          );
        }
      }
      timing () {
        related_pin : "C";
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
            "0.0944217, 0.104834, 0.127839, 0.178408, 0.29016, 0.539048, 1.09814, 2.35822", \
            "0.0959618, 0.106405, 0.129452, 0.180065, 0.291856, 0.540777, 1.09987, 2.35993", \
            "0.0988608, 0.109343, 0.132458, 0.183163, 0.295045, 0.544023, 1.10316, 2.36325", \
            "0.104304, 0.114818, 0.137989, 0.188799, 0.300804, 0.549881, 1.10909, 2.36925", \
            "0.114552, 0.125068, 0.148241, 0.199044, 0.311094, 0.560255, 1.11952, 2.37971", \
            "0.134838, 0.144494, 0.167272, 0.217834, 0.329601, 0.578606, 1.13784, 2.39801", \
            "0.166308, 0.178066, 0.202736, 0.252507, 0.363277, 0.611404, 1.17014, 2.43004", \
            "0.201792, 0.216567, 0.247531, 0.309045, 0.424873, 0.670681, 1.2276, 2.48654", \
            "0.239218, 0.257517, 0.296112, 0.373496, 0.518887, 0.778439, 1.33082, 2.58662", \
            "0.277659, 0.299751, 0.346664, 0.441922, 0.624225, 0.948645, 1.5177, 2.76541" \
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
            "0.117596, 0.131219, 0.162146, 0.231686, 0.388627, 0.74261, 1.54121, 3.3437", \
            "0.11757, 0.131248, 0.162036, 0.23171, 0.388628, 0.742405, 1.54084, 3.3433", \
            "0.117481, 0.131184, 0.162071, 0.231706, 0.388485, 0.742415, 1.54099, 3.34395", \
            "0.11695, 0.130884, 0.161972, 0.23165, 0.388717, 0.742613, 1.54123, 3.34338", \
            "0.115199, 0.128929, 0.160434, 0.231528, 0.388542, 0.74263, 1.54116, 3.34357", \
            "0.121912, 0.134336, 0.1632, 0.230599, 0.388625, 0.742624, 1.54116, 3.34389", \
            "0.144437, 0.156304, 0.182382, 0.243368, 0.390124, 0.742164, 1.54114, 3.34351", \
            "0.17385, 0.189681, 0.222265, 0.285241, 0.417459, 0.745351, 1.54063, 3.34338", \
            "0.218063, 0.237237, 0.277036, 0.354024, 0.495361, 0.790728, 1.54212, 3.34374", \
            "0.279636, 0.303328, 0.35221, 0.447583, 0.621264, 0.9257, 1.6033, 3.34385" \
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
            "0.0669458, 0.0734123, 0.0877678, 0.119642, 0.190997, 0.351448, 0.713588, 1.5313", \
            "0.0696205, 0.0761889, 0.0907, 0.122769, 0.194291, 0.354849, 0.717038, 1.53481", \
            "0.0742068, 0.080888, 0.0955932, 0.127912, 0.19968, 0.360408, 0.722702, 1.5405", \
            "0.0818974, 0.0886587, 0.103552, 0.136177, 0.208265, 0.369241, 0.731684, 1.54956", \
            "0.0944081, 0.10121, 0.116213, 0.149109, 0.221592, 0.382915, 0.745586, 1.56357", \
            "0.113294, 0.120764, 0.136629, 0.169837, 0.242698, 0.404476, 0.767484, 1.58567", \
            "0.138493, 0.147473, 0.166077, 0.203391, 0.278137, 0.440429, 0.803913, 1.62241", \
            "0.170071, 0.18175, 0.205487, 0.251033, 0.336366, 0.502589, 0.866732, 1.68574", \
            "0.207836, 0.223572, 0.255181, 0.314459, 0.419659, 0.607515, 0.976242, 1.79599", \
            "0.251291, 0.272979, 0.31603, 0.3953, 0.531988, 0.760936, 1.16601, 1.98835" \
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
            "0.0400666, 0.0483577, 0.0670322, 0.109155, 0.20408, 0.418204, 0.901608, 1.99378", \
            "0.040078, 0.0483637, 0.0670245, 0.109157, 0.204078, 0.418228, 0.901773, 1.99358", \
            "0.0400816, 0.0483698, 0.0670393, 0.109133, 0.204088, 0.418226, 0.901745, 1.99365", \
            "0.0401318, 0.0483788, 0.0670538, 0.10916, 0.204088, 0.418228, 0.90168, 1.99334", \
            "0.0406254, 0.0486849, 0.0671675, 0.10913, 0.204081, 0.418222, 0.901717, 1.99377", \
            "0.0456969, 0.0529888, 0.0700869, 0.110271, 0.20413, 0.418148, 0.901598, 1.9937", \
            "0.0577603, 0.0653379, 0.0821466, 0.119143, 0.207645, 0.418154, 0.90175, 1.99384", \
            "0.0795764, 0.0879124, 0.10584, 0.143955, 0.226085, 0.424419, 0.901793, 1.99354", \
            "0.116897, 0.126419, 0.146687, 0.188061, 0.272773, 0.455632, 0.908801, 1.99377", \
            "0.180179, 0.191233, 0.214563, 0.261361, 0.353151, 0.539458, 0.955354, 1.99843" \
          );
        }
      }
      timing () {
        related_pin : "D";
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
            "0.0282934, 0.0315143, 0.0386412, 0.054385, 0.0894438, 0.167995, 0.345012, 0.74415", \
            "0.0308321, 0.0340817, 0.0412541, 0.0570575, 0.0921765, 0.170765, 0.347726, 0.746878", \
            "0.0354004, 0.0386574, 0.0458629, 0.0617255, 0.0969115, 0.175552, 0.352534, 0.751652", \
            "0.0437304, 0.0469502, 0.0541047, 0.0699658, 0.105185, 0.183887, 0.360901, 0.760016", \
            "0.0548749, 0.0592725, 0.0681036, 0.0846518, 0.119802, 0.198494, 0.375538, 0.774646", \
            "0.067603, 0.0734843, 0.0853791, 0.107532, 0.145699, 0.224206, 0.401135, 0.800216", \
            "0.0813807, 0.0891459, 0.104957, 0.134701, 0.185809, 0.269578, 0.446139, 0.844977", \
            "0.0951027, 0.105044, 0.125529, 0.16485, 0.233706, 0.344013, 0.525461, 0.923558", \
            "0.107382, 0.119797, 0.145601, 0.195925, 0.286648, 0.43549, 0.663207, 1.06187", \
            "0.115271, 0.130612, 0.162635, 0.22557, 0.341277, 0.538038, 0.84588, 1.30544" \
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
            "0.0403133, 0.0453866, 0.056856, 0.0825877, 0.139524, 0.260936, 0.526255, 1.12361", \
            "0.0403066, 0.0453847, 0.0568553, 0.0825899, 0.139526, 0.260962, 0.526174, 1.12366", \
            "0.0405815, 0.0454514, 0.0568438, 0.0825897, 0.139525, 0.260935, 0.526228, 1.12367", \
            "0.0443229, 0.0485799, 0.058693, 0.0828672, 0.139528, 0.260937, 0.526179, 1.12371", \
            "0.0553226, 0.0586475, 0.0670523, 0.0881075, 0.140322, 0.260971, 0.526247, 1.12366", \
            "0.0784409, 0.0816357, 0.0887097, 0.104925, 0.149993, 0.261691, 0.526253, 1.12369", \
            "0.112247, 0.116163, 0.124882, 0.142821, 0.179484, 0.276042, 0.526276, 1.12368", \
            "0.16081, 0.165827, 0.176904, 0.199816, 0.24238, 0.32375, 0.543076, 1.12367", \
            "0.226096, 0.232599, 0.247061, 0.277192, 0.333828, 0.428892, 0.614816, 1.13647", \
            "0.316594, 0.324633, 0.342614, 0.381735, 0.457653, 0.587005, 0.791074, 1.23444" \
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
            "0.0689642, 0.0753014, 0.0889584, 0.118003, 0.180209, 0.335845, 0.697971, 1.5157", \
            "0.0713718, 0.0777277, 0.0914354, 0.120557, 0.182854, 0.338392, 0.700593, 1.51833", \
            "0.0755728, 0.0819405, 0.0956776, 0.124879, 0.187291, 0.342744, 0.705022, 1.52283", \
            "0.0826277, 0.088985, 0.10272, 0.131983, 0.194518, 0.349872, 0.712315, 1.5302", \
            "0.095086, 0.101326, 0.114961, 0.144213, 0.206878, 0.362058, 0.724739, 1.54275", \
            "0.116416, 0.122973, 0.136922, 0.165819, 0.228513, 0.383376, 0.746377, 1.56463", \
            "0.147188, 0.154709, 0.170501, 0.20255, 0.2665, 0.4208, 0.784229, 1.60276", \
            "0.188451, 0.197794, 0.217254, 0.255785, 0.329066, 0.486573, 0.850513, 1.66947", \
            "0.242325, 0.254043, 0.278597, 0.327252, 0.417978, 0.596817, 0.96648, 1.78608", \
            "0.314329, 0.329034, 0.359931, 0.42142, 0.536519, 0.7553, 1.16755, 1.98975" \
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
            "0.0618048, 0.0689134, 0.0847876, 0.120065, 0.20413, 0.418224, 0.901787, 1.99387", \
            "0.0617818, 0.0689064, 0.084761, 0.120106, 0.204111, 0.418099, 0.901738, 1.9935", \
            "0.0616845, 0.0688221, 0.0847496, 0.120051, 0.204128, 0.418226, 0.901789, 1.99351", \
            "0.0612444, 0.0684936, 0.0845291, 0.120027, 0.204107, 0.418174, 0.901791, 1.99334", \
            "0.0615918, 0.0685735, 0.0842515, 0.119632, 0.204073, 0.418101, 0.901727, 1.99361", \
            "0.0668582, 0.0731471, 0.0878, 0.121425, 0.204582, 0.418193, 0.901752, 1.99351", \
            "0.0808539, 0.087438, 0.101713, 0.132232, 0.211561, 0.418452, 0.901775, 1.99379", \
            "0.104674, 0.112005, 0.127676, 0.160195, 0.237722, 0.428272, 0.901774, 1.99378", \
            "0.142583, 0.151258, 0.169507, 0.206455, 0.291938, 0.469258, 0.911469, 1.99376", \
            "0.201754, 0.212287, 0.234446, 0.280658, 0.377682, 0.56614, 0.969539, 1.9991" \
          );
        }
      }
      timing () {
        related_pin : "E";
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
            "0.0210927, 0.0243875, 0.0315857, 0.0473567, 0.0823639, 0.160858, 0.337774, 0.736833", \
            "0.0236274, 0.0269053, 0.034124, 0.0499649, 0.0850748, 0.163646, 0.340613, 0.739674", \
            "0.0283674, 0.0315833, 0.0387486, 0.054606, 0.089764, 0.168409, 0.345426, 0.744541", \
            "0.0354409, 0.0394647, 0.0470995, 0.0628542, 0.0980347, 0.176693, 0.353768, 0.752924", \
            "0.0432876, 0.0487307, 0.0591891, 0.0775909, 0.112625, 0.191252, 0.368375, 0.767564", \
            "0.0515536, 0.058805, 0.0728828, 0.0978576, 0.138508, 0.21692, 0.39393, 0.79309", \
            "0.0596333, 0.0690304, 0.0876171, 0.121142, 0.17618, 0.262252, 0.438853, 0.837822", \
            "0.0665617, 0.078343, 0.102002, 0.145949, 0.220084, 0.334943, 0.518073, 0.91629", \
            "0.0703065, 0.0848532, 0.114371, 0.170104, 0.26739, 0.422572, 0.654964, 1.05446", \
            "0.0669541, 0.0845396, 0.120805, 0.190349, 0.31416, 0.51933, 0.834056, 1.29778" \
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
            "0.0329427, 0.0382433, 0.0500111, 0.0760137, 0.133153, 0.254714, 0.519829, 1.11713", \
            "0.0329481, 0.0382467, 0.0500123, 0.0760114, 0.133154, 0.254702, 0.519926, 1.11721", \
            "0.0346065, 0.0392204, 0.0501565, 0.0760133, 0.133157, 0.254708, 0.519858, 1.11718", \
            "0.0405704, 0.0442998, 0.0535922, 0.0768669, 0.133157, 0.254694, 0.519867, 1.11717", \
            "0.0557602, 0.0574568, 0.0641427, 0.0836532, 0.134522, 0.254695, 0.519926, 1.11718", \
            "0.0796826, 0.0823055, 0.0885819, 0.10271, 0.145607, 0.255789, 0.519841, 1.11718", \
            "0.115088, 0.118186, 0.125684, 0.142474, 0.177157, 0.271374, 0.519908, 1.11712", \
            "0.165324, 0.169155, 0.178587, 0.199934, 0.241508, 0.320791, 0.537628, 1.11722", \
            "0.234207, 0.238874, 0.250585, 0.27812, 0.33315, 0.427488, 0.611324, 1.13037", \
            "0.333619, 0.338806, 0.352444, 0.386167, 0.458559, 0.586205, 0.78945, 1.22979" \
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
            "0.0573605, 0.0637375, 0.077467, 0.106588, 0.168855, 0.320436, 0.682591, 1.50032", \
            "0.0594602, 0.0658587, 0.0796367, 0.108845, 0.171227, 0.322802, 0.685036, 1.5028", \
            "0.0634646, 0.069865, 0.0836582, 0.112947, 0.175451, 0.326965, 0.689311, 1.50714", \
            "0.0708978, 0.077272, 0.0910457, 0.120356, 0.182967, 0.334268, 0.696794, 1.51472", \
            "0.0848795, 0.0909799, 0.104519, 0.133702, 0.196324, 0.347117, 0.709893, 1.52794", \
            "0.110005, 0.116476, 0.129877, 0.157827, 0.220121, 0.369838, 0.732782, 1.551", \
            "0.142445, 0.150567, 0.167417, 0.200399, 0.262753, 0.410204, 0.772996, 1.59129", \
            "0.183911, 0.194018, 0.215179, 0.257005, 0.334403, 0.482471, 0.844049, 1.66196", \
            "0.238313, 0.250782, 0.277011, 0.329385, 0.427696, 0.606187, 0.970292, 1.78631", \
            "0.311692, 0.327032, 0.359455, 0.42445, 0.547568, 0.771095, 1.1948, 2.00622" \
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
            "0.0620139, 0.0690622, 0.0848407, 0.120117, 0.204126, 0.418176, 0.901758, 1.99362", \
            "0.0620114, 0.0690931, 0.0848727, 0.120098, 0.204126, 0.418171, 0.90162, 1.99366", \
            "0.0616912, 0.0689106, 0.0848129, 0.120099, 0.204132, 0.418174, 0.901772, 1.99358", \
            "0.06001, 0.0675132, 0.084266, 0.120021, 0.204095, 0.418169, 0.901783, 1.9938", \
            "0.0610139, 0.0678598, 0.083465, 0.119036, 0.20405, 0.418232, 0.901626, 1.99375", \
            "0.0704107, 0.0763699, 0.0900284, 0.122081, 0.204032, 0.418214, 0.901603, 1.99375", \
            "0.0878019, 0.0951757, 0.110381, 0.13997, 0.215387, 0.41804, 0.901618, 1.9935", \
            "0.1145, 0.123462, 0.14168, 0.177145, 0.252922, 0.433153, 0.901795, 1.99386", \
            "0.155232, 0.166148, 0.18854, 0.231617, 0.319364, 0.493255, 0.916103, 1.99364", \
            "0.218192, 0.23193, 0.259662, 0.312144, 0.416906, 0.616897, 1.00251, 2.00111" \
          );
        }
      }
    }
  }
}
