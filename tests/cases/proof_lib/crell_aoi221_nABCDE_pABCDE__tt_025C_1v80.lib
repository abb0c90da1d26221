/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_aoi221_nABCDE_pABCDE__tt_025C_1v80") {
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
  cell ("crell_aoi221_nABCDE_pABCDE") {
    area : 6.0225;
    cell_leakage_power : 1.1293;
    leakage_power () {
      value : 9.89697e-05;
      when : "!A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.3396;
      when : "!A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.00017075;
      when : "!A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 1.27528;
      when : "!A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000153481;
      when : "!A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 1.27528;
      when : "!A&!B&C&!D&E";
    }
    leakage_power () {
      value : 2.73155;
      when : "!A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.0648884;
      when : "!A&!B&C&D&E";
    }
    leakage_power () {
      value : 0.00017075;
      when : "!A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.30465;
      when : "!A&B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000242531;
      when : "!A&B&!C&D&!E";
    }
    leakage_power () {
      value : 1.25845;
      when : "!A&B&!C&D&E";
    }
    leakage_power () {
      value : 0.000225261;
      when : "!A&B&C&!D&!E";
    }
    leakage_power () {
      value : 1.25845;
      when : "!A&B&C&!D&E";
    }
    leakage_power () {
      value : 2.57146;
      when : "!A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.0671329;
      when : "!A&B&C&D&E";
    }
    leakage_power () {
      value : 0.000153481;
      when : "A&!B&!C&!D&!E";
    }
    leakage_power () {
      value : 1.30465;
      when : "A&!B&!C&!D&E";
    }
    leakage_power () {
      value : 0.000225261;
      when : "A&!B&!C&D&!E";
    }
    leakage_power () {
      value : 1.25845;
      when : "A&!B&!C&D&E";
    }
    leakage_power () {
      value : 0.000207991;
      when : "A&!B&C&!D&!E";
    }
    leakage_power () {
      value : 1.25845;
      when : "A&!B&C&!D&E";
    }
    leakage_power () {
      value : 2.57146;
      when : "A&!B&C&D&!E";
    }
    leakage_power () {
      value : 0.0671329;
      when : "A&!B&C&D&E";
    }
    leakage_power () {
      value : 5.38028;
      when : "A&B&!C&!D&!E";
    }
    leakage_power () {
      value : 0.0719054;
      when : "A&B&!C&!D&E";
    }
    leakage_power () {
      value : 5.37971;
      when : "A&B&!C&D&!E";
    }
    leakage_power () {
      value : 0.0719053;
      when : "A&B&!C&D&E";
    }
    leakage_power () {
      value : 5.37971;
      when : "A&B&C&!D&!E";
    }
    leakage_power () {
      value : 0.0719053;
      when : "A&B&C&!D&E";
    }
    leakage_power () {
      value : 0.131084;
      when : "A&B&C&D&!E";
    }
    leakage_power () {
      value : 0.0425481;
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
      capacitance : 0.00215616;
      rise_capacitance : 0.00215945;
      fall_capacitance : 0.00215287;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211642;
      rise_capacitance : 0.00214143;
      fall_capacitance : 0.00209141;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00214423;
      rise_capacitance : 0.00213611;
      fall_capacitance : 0.00215236;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00210437;
      rise_capacitance : 0.00211789;
      fall_capacitance : 0.00209085;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("E") {
      direction : input;
      capacitance : 0.00214494;
      rise_capacitance : 0.00213465;
      fall_capacitance : 0.00215522;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(E|(A&B)|(C&D))";
      max_capacitance : 0.0606061;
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
            "0.0721667, 0.082205, 0.104626, 0.154362, 0.265046, 0.512807, 1.07092, 2.33031", \
            "0.0734619, 0.083542, 0.106075, 0.156027, 0.266968, 0.514954, 1.07318, 2.33264", \
            "0.0760569, 0.086135, 0.108729, 0.158882, 0.270148, 0.518432, 1.07688, 2.33645", \
            "0.0815, 0.0914429, 0.113924, 0.164128, 0.275659, 0.524306, 1.083, 2.3428", \
            "0.0928782, 0.102322, 0.124238, 0.174081, 0.285564, 0.534458, 1.09355, 2.3535", \
            "0.114993, 0.12463, 0.144893, 0.193139, 0.30386, 0.552466, 1.11169, 2.37187", \
            "0.14219, 0.154391, 0.179819, 0.230192, 0.338004, 0.585159, 1.14374, 2.40382", \
            "0.172841, 0.188255, 0.220512, 0.284067, 0.401945, 0.645268, 1.20128, 2.46024", \
            "0.207183, 0.22606, 0.265948, 0.34575, 0.494432, 0.755641, 1.30599, 2.56084", \
            "0.247503, 0.269998, 0.317808, 0.414852, 0.600314, 0.92805, 1.49707, 2.74212" \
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
            "0.102969, 0.117404, 0.149476, 0.220282, 0.377814, 0.731291, 1.52968, 3.3317", \
            "0.102536, 0.117063, 0.149271, 0.220244, 0.377834, 0.731296, 1.52966, 3.33132", \
            "0.101574, 0.116282, 0.148767, 0.220155, 0.37759, 0.731486, 1.52933, 3.33174", \
            "0.0993158, 0.114424, 0.147563, 0.219735, 0.377764, 0.731456, 1.52963, 3.33075", \
            "0.100325, 0.114006, 0.145384, 0.218042, 0.377681, 0.731291, 1.52887, 3.33173", \
            "0.11027, 0.122879, 0.15134, 0.217926, 0.376469, 0.731549, 1.52934, 3.33172", \
            "0.131751, 0.146234, 0.173187, 0.233659, 0.378579, 0.731301, 1.52938, 3.33111", \
            "0.159327, 0.175756, 0.209751, 0.276372, 0.407971, 0.733942, 1.52967, 3.33164", \
            "0.199468, 0.219001, 0.25964, 0.338791, 0.484671, 0.780529, 1.53029, 3.33148", \
            "0.257955, 0.280806, 0.328648, 0.424211, 0.601204, 0.910785, 1.59076, 3.33128" \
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
            "0.0283881, 0.0321851, 0.0406068, 0.0592818, 0.101051, 0.194915, 0.406742, 0.885015", \
            "0.0308611, 0.0347048, 0.0432147, 0.0620069, 0.10389, 0.197833, 0.409701, 0.88798", \
            "0.0353742, 0.0392444, 0.0478205, 0.0667389, 0.108755, 0.202803, 0.414736, 0.893051", \
            "0.0435873, 0.0474263, 0.0559939, 0.0749788, 0.117128, 0.211301, 0.42332, 0.901684", \
            "0.0548631, 0.0599841, 0.0701655, 0.0895074, 0.131688, 0.22596, 0.438068, 0.916483", \
            "0.0685313, 0.075285, 0.0887438, 0.113521, 0.157291, 0.251504, 0.463632, 0.942105", \
            "0.0849268, 0.093739, 0.111381, 0.144057, 0.199994, 0.296413, 0.508315, 0.986696", \
            "0.104471, 0.115952, 0.138912, 0.181566, 0.255133, 0.374231, 0.586835, 1.06471", \
            "0.127053, 0.142032, 0.171971, 0.227508, 0.323438, 0.479787, 0.725412, 1.20172", \
            "0.153202, 0.172581, 0.211297, 0.283271, 0.407536, 0.611472, 0.933304, 1.44306" \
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
            "0.0356168, 0.040432, 0.0512767, 0.0756774, 0.130839, 0.255435, 0.53703, 1.17328", \
            "0.0356076, 0.0404273, 0.0512763, 0.0756745, 0.13083, 0.255401, 0.537061, 1.17303", \
            "0.0356025, 0.0403822, 0.0512613, 0.0756713, 0.130838, 0.25543, 0.537062, 1.17298", \
            "0.0381149, 0.0421927, 0.0519642, 0.0756502, 0.130835, 0.25543, 0.537058, 1.17327", \
            "0.0462499, 0.0495739, 0.0576881, 0.078316, 0.130816, 0.255436, 0.537056, 1.17318", \
            "0.0608556, 0.0646756, 0.0729357, 0.0902895, 0.135985, 0.255443, 0.536867, 1.17323", \
            "0.0827934, 0.0872709, 0.0969566, 0.116958, 0.157071, 0.262292, 0.537051, 1.17326", \
            "0.116149, 0.121469, 0.133019, 0.157055, 0.203653, 0.295664, 0.543126, 1.17312", \
            "0.166728, 0.173193, 0.187332, 0.216568, 0.273246, 0.376898, 0.59039, 1.17568", \
            "0.243666, 0.251764, 0.269549, 0.306071, 0.375902, 0.502637, 0.724659, 1.23277" \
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
            "0.0948431, 0.104761, 0.126967, 0.176449, 0.287, 0.5348, 1.09301, 2.3525", \
            "0.0962717, 0.106232, 0.128503, 0.178105, 0.288776, 0.536677, 1.09494, 2.35438", \
            "0.0991772, 0.109163, 0.13151, 0.181239, 0.292082, 0.540139, 1.09849, 2.35808", \
            "0.104857, 0.114825, 0.137179, 0.18697, 0.297964, 0.546191, 1.10469, 2.36438", \
            "0.115825, 0.125656, 0.147839, 0.197485, 0.308446, 0.556759, 1.11539, 2.37512", \
            "0.137488, 0.146545, 0.167906, 0.216915, 0.327353, 0.575337, 1.13392, 2.39368", \
            "0.171494, 0.18241, 0.20555, 0.253103, 0.36196, 0.608697, 1.16654, 2.42598", \
            "0.211128, 0.224943, 0.254141, 0.313036, 0.425624, 0.669393, 1.22483, 2.48283", \
            "0.256084, 0.273178, 0.309667, 0.383798, 0.524936, 0.780191, 1.3302, 2.58421", \
            "0.308848, 0.329351, 0.37341, 0.464339, 0.640821, 0.958413, 1.52198, 2.76637" \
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
            "0.122448, 0.136698, 0.168618, 0.239307, 0.396992, 0.751192, 1.54981, 3.35125", \
            "0.122248, 0.136569, 0.168497, 0.239251, 0.396779, 0.751166, 1.54909, 3.35125", \
            "0.121729, 0.136072, 0.168143, 0.239167, 0.396859, 0.751157, 1.54887, 3.35173", \
            "0.12032, 0.134948, 0.167518, 0.238895, 0.396821, 0.751189, 1.54929, 3.35123", \
            "0.118737, 0.132906, 0.165106, 0.237951, 0.396931, 0.751146, 1.54964, 3.35226", \
            "0.125303, 0.138343, 0.167867, 0.236213, 0.396098, 0.751153, 1.54909, 3.35218", \
            "0.146957, 0.158945, 0.186174, 0.248512, 0.396681, 0.751045, 1.54947, 3.35227", \
            "0.175816, 0.191426, 0.224079, 0.28773, 0.422529, 0.752561, 1.54914, 3.35078", \
            "0.217647, 0.236364, 0.275587, 0.352492, 0.495503, 0.795472, 1.54982, 3.35223", \
            "0.275071, 0.297685, 0.345144, 0.439214, 0.613587, 0.922049, 1.60749, 3.35102" \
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
            "0.0345074, 0.0382632, 0.0466231, 0.0652346, 0.106956, 0.200791, 0.412606, 0.890865", \
            "0.0372811, 0.0410907, 0.0495427, 0.0682625, 0.110079, 0.203977, 0.415827, 0.894101", \
            "0.0416845, 0.0455527, 0.0541035, 0.0729624, 0.114917, 0.208909, 0.420813, 0.899116", \
            "0.0488656, 0.0527776, 0.0614151, 0.0804314, 0.122558, 0.216692, 0.428679, 0.907023", \
            "0.0594568, 0.0640016, 0.0735262, 0.0929604, 0.13532, 0.229655, 0.44178, 0.920195", \
            "0.0735749, 0.0792452, 0.090787, 0.113304, 0.157203, 0.251883, 0.464235, 0.942782", \
            "0.0911904, 0.098657, 0.113663, 0.141827, 0.192962, 0.290309, 0.503104, 0.981903", \
            "0.112176, 0.122174, 0.142153, 0.179196, 0.243502, 0.35497, 0.570593, 1.04993", \
            "0.135801, 0.149319, 0.176225, 0.225697, 0.310233, 0.448681, 0.68705, 1.1682", \
            "0.161219, 0.179363, 0.215398, 0.281465, 0.394073, 0.574819, 0.864104, 1.37333" \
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
            "0.0356127, 0.0404287, 0.051269, 0.0756722, 0.130838, 0.255432, 0.537061, 1.17326", \
            "0.0356132, 0.0404271, 0.0512669, 0.0756703, 0.130836, 0.255432, 0.537063, 1.17304", \
            "0.03565, 0.0404429, 0.051268, 0.0756687, 0.130834, 0.255431, 0.537073, 1.17322", \
            "0.0368538, 0.0413061, 0.0516213, 0.0756727, 0.130833, 0.255431, 0.537067, 1.17324", \
            "0.0416611, 0.0455117, 0.054791, 0.0771882, 0.130866, 0.255418, 0.537067, 1.17298", \
            "0.0523556, 0.0560627, 0.0645459, 0.0841344, 0.133936, 0.255437, 0.537074, 1.17326", \
            "0.0698941, 0.0737603, 0.0825484, 0.102184, 0.14665, 0.259771, 0.537079, 1.17327", \
            "0.0979964, 0.102272, 0.111833, 0.132817, 0.178172, 0.280049, 0.541409, 1.17305", \
            "0.141727, 0.146672, 0.15772, 0.181666, 0.231233, 0.334185, 0.570027, 1.17531", \
            "0.208647, 0.214595, 0.227999, 0.256899, 0.314806, 0.427495, 0.65801, 1.21112" \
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
            "0.12247, 0.132498, 0.154824, 0.204379, 0.314879, 0.562494, 1.12047, 2.37954", \
            "0.124031, 0.134118, 0.156559, 0.206284, 0.316994, 0.56478, 1.12287, 2.38209", \
            "0.127013, 0.137145, 0.159692, 0.209633, 0.320625, 0.568659, 1.12691, 2.38614", \
            "0.132724, 0.142865, 0.165462, 0.215561, 0.326865, 0.57527, 1.1338, 2.39324", \
            "0.142786, 0.15288, 0.175417, 0.225517, 0.337035, 0.585826, 1.14471, 2.40443", \
            "0.159739, 0.169866, 0.192355, 0.242315, 0.353802, 0.602913, 1.16225, 2.4223", \
            "0.18261, 0.194368, 0.219628, 0.271506, 0.382943, 0.632137, 1.19197, 2.45245", \
            "0.208301, 0.222671, 0.252966, 0.314284, 0.434634, 0.683977, 1.2441, 2.50522", \
            "0.23593, 0.254051, 0.292045, 0.367439, 0.510065, 0.776852, 1.33678, 2.59802", \
            "0.272676, 0.294413, 0.340347, 0.432719, 0.606995, 0.921044, 1.50253, 2.76258" \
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
            "0.106434, 0.120133, 0.151074, 0.220812, 0.377717, 0.731468, 1.52962, 3.33173", \
            "0.106454, 0.120147, 0.151077, 0.220774, 0.377821, 0.731479, 1.52946, 3.33173", \
            "0.10648, 0.120158, 0.151084, 0.220765, 0.377693, 0.731516, 1.52954, 3.33148", \
            "0.106559, 0.120226, 0.151104, 0.220783, 0.377814, 0.731491, 1.52956, 3.33163", \
            "0.107128, 0.120648, 0.151323, 0.220809, 0.377871, 0.731477, 1.52956, 3.33172", \
            "0.113085, 0.125697, 0.154676, 0.221725, 0.37791, 0.731523, 1.5297, 3.33123", \
            "0.132971, 0.143967, 0.169808, 0.231885, 0.380541, 0.731481, 1.5296, 3.33173", \
            "0.172082, 0.181924, 0.206457, 0.264843, 0.400273, 0.734902, 1.52977, 3.33131", \
            "0.226364, 0.238103, 0.264061, 0.325352, 0.459744, 0.76611, 1.5311, 3.33143", \
            "0.29794, 0.311413, 0.342081, 0.409197, 0.561981, 0.862567, 1.57231, 3.33135" \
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
            "0.0518284, 0.0558285, 0.0646775, 0.0840735, 0.126735, 0.221406, 0.433712, 0.911983", \
            "0.0545124, 0.0585296, 0.067396, 0.0868131, 0.129507, 0.224193, 0.436513, 0.91481", \
            "0.0591266, 0.063162, 0.0720599, 0.0915369, 0.134281, 0.229012, 0.441363, 0.91968", \
            "0.0671849, 0.0712401, 0.0801713, 0.0997087, 0.142536, 0.237352, 0.449748, 0.928103", \
            "0.0815879, 0.0855831, 0.0944965, 0.114065, 0.156965, 0.251862, 0.464332, 0.942712", \
            "0.104795, 0.109577, 0.119621, 0.139613, 0.182392, 0.27728, 0.489789, 0.968174", \
            "0.133798, 0.140025, 0.153103, 0.17912, 0.227411, 0.322051, 0.534366, 1.01272", \
            "0.169727, 0.177742, 0.194744, 0.228666, 0.29184, 0.401153, 0.612824, 1.0907", \
            "0.214168, 0.22448, 0.246384, 0.290274, 0.372573, 0.515643, 0.751292, 1.22767", \
            "0.268404, 0.28173, 0.310018, 0.366727, 0.473232, 0.659523, 0.966649, 1.46895" \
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
            "0.0532141, 0.0577939, 0.0682714, 0.0922403, 0.147052, 0.271522, 0.553297, 1.18976", \
            "0.0531291, 0.05773, 0.0682295, 0.0922118, 0.14702, 0.271557, 0.553324, 1.1898", \
            "0.0528533, 0.0575338, 0.06813, 0.0921822, 0.147038, 0.2715, 0.553266, 1.1897", \
            "0.0525694, 0.057126, 0.0676762, 0.092068, 0.147037, 0.271473, 0.553294, 1.18978", \
            "0.0568055, 0.060758, 0.0701149, 0.0925942, 0.146926, 0.271457, 0.553289, 1.18964", \
            "0.0704225, 0.0739609, 0.0817518, 0.100962, 0.149752, 0.271459, 0.553254, 1.18968", \
            "0.0927506, 0.0970818, 0.106441, 0.125765, 0.167307, 0.276387, 0.553345, 1.18978", \
            "0.126144, 0.131553, 0.143102, 0.166673, 0.212257, 0.30629, 0.558093, 1.18964", \
            "0.175487, 0.182351, 0.197009, 0.226562, 0.282864, 0.385362, 0.602228, 1.19173", \
            "0.248943, 0.257938, 0.276868, 0.314527, 0.385425, 0.511967, 0.732658, 1.24612" \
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
            "0.144901, 0.154791, 0.176933, 0.226319, 0.336767, 0.584445, 1.14253, 2.40183", \
            "0.146649, 0.156562, 0.178751, 0.228205, 0.338725, 0.586465, 1.14458, 2.40389", \
            "0.150113, 0.160054, 0.1823, 0.231842, 0.342476, 0.590317, 1.14851, 2.40783", \
            "0.156464, 0.166426, 0.188721, 0.238357, 0.349128, 0.597109, 1.15541, 2.41481", \
            "0.167127, 0.17709, 0.199383, 0.249064, 0.359955, 0.608105, 1.16654, 2.42594", \
            "0.184666, 0.194632, 0.216926, 0.266598, 0.377541, 0.625865, 1.18448, 2.44413", \
            "0.211619, 0.222606, 0.246362, 0.29642, 0.407451, 0.65593, 1.21483, 2.47471", \
            "0.24395, 0.256984, 0.284999, 0.343107, 0.459794, 0.708553, 1.26775, 2.52788", \
            "0.281552, 0.297813, 0.332378, 0.402674, 0.539713, 0.80201, 1.36122, 2.62149", \
            "0.330238, 0.349887, 0.391913, 0.477897, 0.64388, 0.950375, 1.52775, 2.78686" \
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
            "0.124541, 0.138347, 0.169562, 0.2396, 0.396917, 0.751174, 1.54987, 3.35232", \
            "0.124545, 0.138383, 0.169562, 0.239593, 0.397048, 0.751149, 1.54956, 3.35228", \
            "0.124554, 0.138385, 0.169546, 0.239601, 0.397051, 0.75119, 1.54983, 3.35232", \
            "0.124576, 0.138408, 0.169571, 0.239602, 0.397055, 0.751187, 1.5498, 3.35229", \
            "0.124829, 0.138528, 0.169661, 0.239622, 0.396916, 0.751177, 1.54984, 3.35222", \
            "0.128525, 0.141571, 0.17139, 0.239995, 0.39707, 0.751196, 1.54987, 3.35224", \
            "0.144246, 0.156066, 0.183574, 0.248034, 0.398801, 0.751172, 1.54984, 3.35229", \
            "0.178874, 0.190237, 0.218013, 0.276982, 0.416197, 0.753639, 1.54925, 3.3523", \
            "0.233293, 0.245577, 0.272013, 0.337064, 0.471326, 0.782854, 1.55109, 3.35225", \
            "0.301738, 0.316879, 0.349666, 0.421384, 0.573639, 0.875237, 1.58961, 3.35172" \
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
            "0.0577081, 0.0617114, 0.070549, 0.0899367, 0.132592, 0.227253, 0.439557, 0.917857", \
            "0.0606996, 0.0647101, 0.0735607, 0.0929627, 0.135639, 0.230317, 0.442624, 0.920939", \
            "0.0653168, 0.0693457, 0.0782287, 0.0976682, 0.140385, 0.235094, 0.447425, 0.925734", \
            "0.0726243, 0.0766706, 0.0856019, 0.105125, 0.147926, 0.242716, 0.455099, 0.933438", \
            "0.0850118, 0.0890658, 0.0980429, 0.117677, 0.160635, 0.255558, 0.468033, 0.946442", \
            "0.104826, 0.109335, 0.119046, 0.139374, 0.182554, 0.277725, 0.490386, 0.968903", \
            "0.13246, 0.137905, 0.149477, 0.173116, 0.220158, 0.316193, 0.529222, 1.00792", \
            "0.16838, 0.175399, 0.190224, 0.219919, 0.276351, 0.382243, 0.596747, 1.07595", \
            "0.213084, 0.222319, 0.241785, 0.280654, 0.353121, 0.481269, 0.713656, 1.19426", \
            "0.267292, 0.279513, 0.30529, 0.3567, 0.452072, 0.617038, 0.895209, 1.39948" \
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
            "0.0530583, 0.0576676, 0.0681911, 0.0922028, 0.147041, 0.271527, 0.553309, 1.18979", \
            "0.053034, 0.0576451, 0.0681698, 0.0921796, 0.147044, 0.271561, 0.55332, 1.18971", \
            "0.0529389, 0.057577, 0.0681252, 0.0921782, 0.14704, 0.271557, 0.553302, 1.1896", \
            "0.0527504, 0.0573462, 0.0679497, 0.0921088, 0.147042, 0.271528, 0.553266, 1.18978", \
            "0.0548883, 0.0592028, 0.0691842, 0.0924845, 0.146989, 0.271527, 0.553312, 1.18971", \
            "0.0631793, 0.0670401, 0.0758316, 0.0971512, 0.148752, 0.271548, 0.553289, 1.18952", \
            "0.0796037, 0.0836042, 0.0926242, 0.112708, 0.159004, 0.27478, 0.553346, 1.1898", \
            "0.106595, 0.111108, 0.121049, 0.142461, 0.188499, 0.2928, 0.556917, 1.18989", \
            "0.148566, 0.15399, 0.165784, 0.190445, 0.24058, 0.344336, 0.583721, 1.19177", \
            "0.212153, 0.219078, 0.233826, 0.264047, 0.323144, 0.437087, 0.668857, 1.22573" \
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
            "0.160116, 0.170108, 0.19243, 0.242082, 0.352821, 0.600754, 1.15906, 2.41857", \
            "0.162336, 0.172345, 0.194721, 0.244473, 0.355361, 0.603437, 1.16184, 2.42144", \
            "0.166263, 0.176294, 0.198709, 0.248559, 0.359623, 0.607916, 1.16646, 2.42608", \
            "0.172747, 0.18276, 0.205182, 0.255085, 0.366307, 0.614838, 1.17363, 2.43346", \
            "0.183068, 0.193059, 0.21543, 0.265287, 0.376561, 0.625314, 1.18437, 2.44444", \
            "0.199184, 0.209154, 0.231437, 0.281168, 0.392335, 0.641138, 1.20047, 2.46081", \
            "0.222895, 0.233417, 0.256171, 0.305922, 0.416875, 0.665532, 1.22499, 2.48563", \
            "0.248658, 0.260622, 0.286641, 0.341861, 0.45657, 0.705084, 1.26448, 2.52538", \
            "0.273793, 0.288044, 0.318778, 0.38293, 0.51288, 0.772773, 1.33195, 2.59271", \
            "0.302443, 0.319563, 0.356218, 0.431908, 0.582536, 0.875473, 1.45207, 2.71145" \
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
            "0.124544, 0.138359, 0.169547, 0.239591, 0.396917, 0.751183, 1.54986, 3.35226", \
            "0.124554, 0.138381, 0.169564, 0.239602, 0.396993, 0.75117, 1.54987, 3.35232", \
            "0.124565, 0.138352, 0.169571, 0.239601, 0.397021, 0.751146, 1.54986, 3.35227", \
            "0.124578, 0.138423, 0.169581, 0.239607, 0.397001, 0.751179, 1.54986, 3.35219", \
            "0.124738, 0.138526, 0.169603, 0.239606, 0.396938, 0.751152, 1.54986, 3.35231", \
            "0.126448, 0.139734, 0.170388, 0.239807, 0.397039, 0.751193, 1.54983, 3.35225", \
            "0.137175, 0.149777, 0.178634, 0.244938, 0.397921, 0.751171, 1.54979, 3.3523", \
            "0.163251, 0.175883, 0.204229, 0.266269, 0.411088, 0.753313, 1.54974, 3.35226", \
            "0.211048, 0.221597, 0.24875, 0.313511, 0.45392, 0.777017, 1.55161, 3.35235", \
            "0.286602, 0.294968, 0.32048, 0.385741, 0.534294, 0.850266, 1.58629, 3.35133" \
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
            "0.0350937, 0.0380106, 0.044306, 0.0575301, 0.085205, 0.14402, 0.2727, 0.55974", \
            "0.0379355, 0.0408488, 0.047131, 0.0603484, 0.0880275, 0.146835, 0.275517, 0.562545", \
            "0.0430163, 0.0459106, 0.052167, 0.065356, 0.0930248, 0.151834, 0.280514, 0.567553", \
            "0.0523181, 0.055091, 0.0611784, 0.0742525, 0.101861, 0.160678, 0.289339, 0.57638", \
            "0.0694067, 0.0721585, 0.0778877, 0.0902035, 0.117497, 0.176244, 0.304903, 0.591889", \
            "0.0927269, 0.0962511, 0.103624, 0.118177, 0.145374, 0.203666, 0.332248, 0.619174", \
            "0.122473, 0.127013, 0.136574, 0.155574, 0.190804, 0.252112, 0.380217, 0.666958", \
            "0.15989, 0.165741, 0.178128, 0.202939, 0.249391, 0.3299, 0.464643, 0.750758", \
            "0.20635, 0.213902, 0.22988, 0.262217, 0.323279, 0.430029, 0.604901, 0.897942", \
            "0.263155, 0.27282, 0.293532, 0.33557, 0.415432, 0.556279, 0.788822, 1.15341" \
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
            "0.0436961, 0.0467409, 0.0535352, 0.0684928, 0.101435, 0.174769, 0.340463, 0.715686", \
            "0.0431125, 0.0462203, 0.0531112, 0.0681916, 0.101262, 0.174708, 0.34048, 0.715553", \
            "0.042883, 0.0457447, 0.0524005, 0.0676946, 0.101005, 0.174633, 0.34043, 0.715573", \
            "0.0451143, 0.0475469, 0.0533611, 0.0673262, 0.100543, 0.174524, 0.340456, 0.715585", \
            "0.0527477, 0.0546164, 0.0592415, 0.071019, 0.100927, 0.174256, 0.340433, 0.715633", \
            "0.0698247, 0.0715257, 0.0753314, 0.0842159, 0.109037, 0.175321, 0.340283, 0.715615", \
            "0.0950349, 0.097231, 0.102118, 0.11272, 0.134315, 0.189538, 0.341321, 0.715585", \
            "0.131117, 0.134019, 0.140472, 0.154262, 0.181983, 0.23355, 0.362272, 0.715468", \
            "0.183608, 0.187506, 0.196023, 0.214024, 0.250055, 0.316478, 0.433366, 0.73973", \
            "0.261304, 0.266567, 0.277936, 0.301798, 0.348683, 0.434712, 0.582033, 0.846426" \
          );
        }
      }
    }
  }
}
