/* Written by Crell from its own ngspice runs; header from the kit's Liberty. */
library ("crell_nand3_nCBA__tt_025C_1v80") {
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
  lu_table_template ("crell_delay_template_10x9_200fF") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
    );
  }
  cell ("crell_nand3_nCBA") {
    area : 3.869;
    cell_leakage_power : 1.00915;
    leakage_power () {
      value : 7.80363e-06;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1.21798e-05;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1.24314e-05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 6.49646e-05;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1.04596e-05;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 6.52823e-05;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.000137082;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 8.07288;
      when : "A&B&C";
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
      capacitance : 0.00211182;
      rise_capacitance : 0.00213866;
      fall_capacitance : 0.00208499;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00211666;
      rise_capacitance : 0.00214031;
      fall_capacitance : 0.00209301;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.00267264;
      rise_capacitance : 0.00266851;
      fall_capacitance : 0.00267678;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.150818;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0363194, 0.0392998, 0.0454524, 0.0580603, 0.083987, 0.137846, 0.250693, 0.488502, 0.990796", \
            "0.0388442, 0.0418384, 0.0480107, 0.0606417, 0.0865906, 0.140467, 0.253322, 0.491138, 0.993407", \
            "0.0434104, 0.0464138, 0.052604, 0.0652695, 0.0912514, 0.145158, 0.258034, 0.495865, 0.998167", \
            "0.0516969, 0.0546716, 0.0608467, 0.0735166, 0.09952, 0.153454, 0.266354, 0.504197, 1.0065", \
            "0.0659191, 0.0692704, 0.0757808, 0.0882532, 0.114185, 0.168081, 0.280966, 0.518803, 1.02107", \
            "0.0833612, 0.0878178, 0.0965031, 0.112513, 0.140229, 0.193921, 0.306655, 0.544412, 1.04668", \
            "0.102961, 0.108884, 0.120492, 0.142005, 0.179245, 0.23957, 0.351912, 0.589335, 1.09138", \
            "0.12342, 0.131138, 0.146366, 0.174941, 0.225036, 0.306443, 0.431724, 0.668365, 1.16984", \
            "0.143238, 0.153014, 0.1724, 0.209259, 0.275187, 0.384631, 0.553233, 0.80762, 1.30759", \
            "0.159841, 0.172003, 0.196246, 0.242575, 0.32662, 0.469991, 0.696833, 1.03345, 1.55023" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0344986, 0.0385095, 0.0469566, 0.0647785, 0.102465, 0.182166, 0.350937, 0.707603, 1.46079", \
            "0.0344849, 0.0384946, 0.0469509, 0.0647752, 0.102467, 0.182209, 0.350928, 0.707659, 1.46141", \
            "0.0342907, 0.0383734, 0.0468943, 0.0647668, 0.102459, 0.182258, 0.35092, 0.707576, 1.4613", \
            "0.0357189, 0.0394196, 0.0473952, 0.0647022, 0.102438, 0.18216, 0.350925, 0.707465, 1.46131", \
            "0.0434012, 0.046496, 0.0533282, 0.0686419, 0.103409, 0.182178, 0.350967, 0.707649, 1.4614", \
            "0.0589704, 0.062732, 0.0700927, 0.0835242, 0.113351, 0.184761, 0.350944, 0.707587, 1.46094", \
            "0.0809011, 0.0861302, 0.0959796, 0.113452, 0.142883, 0.203658, 0.354685, 0.707632, 1.46157", \
            "0.110702, 0.117846, 0.131496, 0.155554, 0.194949, 0.256606, 0.385664, 0.710223, 1.46084", \
            "0.150737, 0.160418, 0.178904, 0.212177, 0.26679, 0.350106, 0.475753, 0.756489, 1.46266", \
            "0.206675, 0.219439, 0.243971, 0.288274, 0.362765, 0.478345, 0.64505, 0.902219, 1.52055" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.049384, 0.0535323, 0.0621847, 0.0802164, 0.117973, 0.197481, 0.365301, 0.720078, 1.47034", \
            "0.0517978, 0.0559951, 0.0647323, 0.0828828, 0.120757, 0.200354, 0.368223, 0.723031, 1.4733", \
            "0.0557833, 0.060018, 0.0688379, 0.0871192, 0.125148, 0.204874, 0.372829, 0.727688, 1.47797", \
            "0.0623742, 0.0666153, 0.0754664, 0.093849, 0.132051, 0.211956, 0.380044, 0.73497, 1.48533", \
            "0.0730652, 0.0775207, 0.0865048, 0.104912, 0.143231, 0.223338, 0.391607, 0.746662, 1.49708", \
            "0.0879587, 0.0930259, 0.103193, 0.123185, 0.162098, 0.242356, 0.410853, 0.766091, 1.5166", \
            "0.10768, 0.113985, 0.126317, 0.149599, 0.193055, 0.275261, 0.443971, 0.799444, 1.55015", \
            "0.131701, 0.140104, 0.156277, 0.185801, 0.237662, 0.3298, 0.501817, 0.857562, 1.60848", \
            "0.159792, 0.171273, 0.193136, 0.232345, 0.298806, 0.40896, 0.599801, 0.95915, 1.71031", \
            "0.193825, 0.209346, 0.23876, 0.291092, 0.378568, 0.518749, 0.744229, 1.13504, 1.88823" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0329525, 0.0382143, 0.0493558, 0.0728964, 0.122563, 0.227691, 0.449578, 0.919277, 1.91242", \
            "0.0329539, 0.0382159, 0.049335, 0.0728919, 0.122613, 0.227623, 0.449583, 0.91902, 1.91204", \
            "0.032981, 0.0382195, 0.0493555, 0.0728987, 0.122619, 0.227648, 0.449583, 0.919008, 1.91245", \
            "0.0333933, 0.0384932, 0.0494602, 0.0728939, 0.122623, 0.227689, 0.449761, 0.919395, 1.91216", \
            "0.0364444, 0.0411274, 0.0513904, 0.0737695, 0.122657, 0.227682, 0.449585, 0.91924, 1.91256", \
            "0.0439994, 0.048626, 0.0584025, 0.0789359, 0.125223, 0.22772, 0.449634, 0.918985, 1.91223", \
            "0.0576599, 0.062363, 0.0722433, 0.0928644, 0.13578, 0.232641, 0.44982, 0.919219, 1.91223", \
            "0.0813596, 0.0863697, 0.0966602, 0.117734, 0.161046, 0.25136, 0.457075, 0.919277, 1.91237", \
            "0.120912, 0.126302, 0.137465, 0.160174, 0.205171, 0.296395, 0.487017, 0.928064, 1.91262", \
            "0.184136, 0.190034, 0.202625, 0.22834, 0.278322, 0.373994, 0.565372, 0.973607, 1.92003" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.031805, 0.0346446, 0.0405512, 0.0528007, 0.078292, 0.131719, 0.244206, 0.481733, 0.983849", \
            "0.0343057, 0.0371654, 0.043109, 0.0554097, 0.0809578, 0.134433, 0.246948, 0.484499, 0.986642", \
            "0.0388158, 0.0416873, 0.0476545, 0.0599996, 0.0856141, 0.139155, 0.251716, 0.489293, 0.991427", \
            "0.0470594, 0.049892, 0.0558374, 0.0681779, 0.0938217, 0.147421, 0.26003, 0.497648, 0.999784", \
            "0.0593954, 0.063032, 0.0700497, 0.08284, 0.108405, 0.161976, 0.274613, 0.512252, 1.01443", \
            "0.0735978, 0.0785106, 0.0879821, 0.105176, 0.134315, 0.187717, 0.300225, 0.537821, 1.03991", \
            "0.0887198, 0.0952834, 0.108005, 0.131261, 0.170693, 0.233199, 0.345359, 0.582666, 1.08465", \
            "0.103382, 0.11188, 0.128549, 0.159431, 0.212612, 0.297284, 0.425046, 0.661544, 1.163", \
            "0.115471, 0.126263, 0.147482, 0.187268, 0.257252, 0.371292, 0.544027, 0.800663, 1.30073", \
            "0.120667, 0.134266, 0.161041, 0.211334, 0.300723, 0.450331, 0.683258, 1.02453, 1.54312" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0285479, 0.0325454, 0.0410002, 0.0588811, 0.0966137, 0.176483, 0.345105, 0.701484, 1.45543", \
            "0.0285635, 0.0325528, 0.0410132, 0.0588805, 0.0966091, 0.176482, 0.345167, 0.701434, 1.45482", \
            "0.028533, 0.032519, 0.0410008, 0.0588772, 0.0965948, 0.176429, 0.345112, 0.70168, 1.45543", \
            "0.0313265, 0.0347613, 0.0423478, 0.0591698, 0.0966187, 0.176476, 0.345093, 0.701454, 1.45551", \
            "0.0408475, 0.043706, 0.0499634, 0.0644144, 0.0981817, 0.176497, 0.345158, 0.701529, 1.4555", \
            "0.0559174, 0.0599397, 0.0675788, 0.0811467, 0.109552, 0.179642, 0.34508, 0.701521, 1.45563", \
            "0.0772026, 0.0826807, 0.0929842, 0.111047, 0.140955, 0.200063, 0.349394, 0.701466, 1.4555", \
            "0.105997, 0.1136, 0.12783, 0.152813, 0.192945, 0.255123, 0.381933, 0.705272, 1.45558", \
            "0.146013, 0.156078, 0.175176, 0.209121, 0.264711, 0.348513, 0.473819, 0.75182, 1.4564", \
            "0.204303, 0.217376, 0.242351, 0.287029, 0.361795, 0.477282, 0.644492, 0.899731, 1.51473" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0439247, 0.0480725, 0.0567245, 0.0747557, 0.112512, 0.192017, 0.359838, 0.714609, 1.46487", \
            "0.046154, 0.0503523, 0.0590898, 0.0772417, 0.115112, 0.194709, 0.362581, 0.717388, 1.46767", \
            "0.050315, 0.0545507, 0.0633669, 0.0816487, 0.119678, 0.199405, 0.36736, 0.722221, 1.47252", \
            "0.0577449, 0.0619886, 0.0708402, 0.0892215, 0.12742, 0.207325, 0.375412, 0.730341, 1.48068", \
            "0.0701232, 0.0748426, 0.0840898, 0.102554, 0.140897, 0.221021, 0.389298, 0.744359, 1.49476", \
            "0.0867675, 0.0926959, 0.104145, 0.125407, 0.164628, 0.24499, 0.41354, 0.768801, 1.51933", \
            "0.107325, 0.115187, 0.13024, 0.157444, 0.204287, 0.286975, 0.455903, 0.811456, 1.56218", \
            "0.13257, 0.142961, 0.162802, 0.19853, 0.259032, 0.357678, 0.529915, 0.885995, 1.63704", \
            "0.165057, 0.178674, 0.204576, 0.25104, 0.329683, 0.456443, 0.657087, 1.01602, 1.76768", \
            "0.210648, 0.228023, 0.261162, 0.320734, 0.42169, 0.585117, 0.840576, 1.24238, 1.99551" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0329477, 0.0382128, 0.049354, 0.0728873, 0.122618, 0.227659, 0.449716, 0.919235, 1.91256", \
            "0.0329524, 0.0382144, 0.0493532, 0.0728961, 0.122583, 0.227619, 0.449782, 0.919348, 1.91256", \
            "0.0329845, 0.0382261, 0.0493604, 0.0728989, 0.122619, 0.227681, 0.449583, 0.919244, 1.91243", \
            "0.0337771, 0.0387461, 0.0494965, 0.0728947, 0.122621, 0.22764, 0.449632, 0.919093, 1.91248", \
            "0.0387171, 0.0430175, 0.0526418, 0.0742275, 0.122652, 0.22771, 0.449747, 0.919336, 1.91245", \
            "0.0496709, 0.0542394, 0.0635101, 0.0821875, 0.126149, 0.227667, 0.449788, 0.919232, 1.91238", \
            "0.0666465, 0.0718788, 0.0822409, 0.10252, 0.141873, 0.233829, 0.449777, 0.919371, 1.91231", \
            "0.0931657, 0.0991247, 0.111068, 0.134438, 0.177749, 0.260937, 0.45774, 0.919389, 1.91213", \
            "0.134691, 0.141469, 0.155405, 0.182503, 0.233161, 0.324526, 0.501104, 0.92721, 1.9124", \
            "0.197728, 0.205966, 0.222681, 0.255326, 0.315422, 0.422613, 0.610709, 0.990582, 1.91704" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0228113, 0.0258031, 0.0319367, 0.044418, 0.0700623, 0.123542, 0.235972, 0.47354, 0.975592", \
            "0.025268, 0.028232, 0.0343752, 0.0469312, 0.0727094, 0.126325, 0.238867, 0.476426, 0.978689", \
            "0.0298809, 0.0327777, 0.0388363, 0.0513808, 0.0772591, 0.13101, 0.243685, 0.481343, 0.983462", \
            "0.0372102, 0.0407129, 0.0470525, 0.0594447, 0.08529, 0.139159, 0.251974, 0.489666, 0.991994", \
            "0.0454081, 0.0501282, 0.058859, 0.0738492, 0.0996939, 0.153497, 0.266407, 0.504241, 1.00658", \
            "0.0541036, 0.0604359, 0.0722205, 0.0925006, 0.124956, 0.179027, 0.291798, 0.529739, 1.03214", \
            "0.0627863, 0.0710141, 0.0865129, 0.113698, 0.157524, 0.22411, 0.336781, 0.574383, 1.0767", \
            "0.0708808, 0.0812809, 0.101003, 0.136265, 0.194732, 0.2847, 0.416567, 0.653154, 1.15497", \
            "0.0767258, 0.0897648, 0.114608, 0.159173, 0.234775, 0.354661, 0.53287, 0.792615, 1.29271", \
            "0.0763674, 0.0927395, 0.123919, 0.180044, 0.275449, 0.430889, 0.66919, 1.01551, 1.53561" \
          );
        }
        rise_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0205422, 0.024508, 0.0329445, 0.0507514, 0.088456, 0.168182, 0.336611, 0.693028, 1.44643", \
            "0.0205418, 0.024503, 0.0329391, 0.0507575, 0.0884568, 0.16816, 0.336674, 0.693181, 1.44652", \
            "0.0214844, 0.0250112, 0.0329453, 0.0507487, 0.088451, 0.168157, 0.336653, 0.693072, 1.44713", \
            "0.0267067, 0.0294984, 0.0360521, 0.0516788, 0.088425, 0.168128, 0.336598, 0.693187, 1.44679", \
            "0.0370286, 0.0403565, 0.046257, 0.058891, 0.0909425, 0.16816, 0.336739, 0.69319, 1.44688", \
            "0.0508752, 0.0553338, 0.0635596, 0.0778218, 0.104291, 0.172294, 0.336679, 0.692869, 1.44675", \
            "0.0697866, 0.075907, 0.0871881, 0.106383, 0.137151, 0.194344, 0.3413, 0.693232, 1.44708", \
            "0.096308, 0.104227, 0.119181, 0.145525, 0.187321, 0.250702, 0.375506, 0.696828, 1.44705", \
            "0.136098, 0.145774, 0.164557, 0.198748, 0.25568, 0.341698, 0.468351, 0.7451, 1.44751", \
            "0.198461, 0.210112, 0.2328, 0.274961, 0.348451, 0.465736, 0.63604, 0.89326, 1.50826" \
          );
        }
        cell_fall ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0306109, 0.0348221, 0.0435804, 0.0617375, 0.099599, 0.179176, 0.34703, 0.701822, 1.45211", \
            "0.0322243, 0.0364874, 0.0453456, 0.0636529, 0.101673, 0.181371, 0.349301, 0.704135, 1.45442", \
            "0.0356339, 0.0398859, 0.0487894, 0.0672267, 0.105437, 0.185303, 0.353354, 0.708254, 1.45858", \
            "0.0428918, 0.0468438, 0.0554706, 0.0739059, 0.112246, 0.192308, 0.360506, 0.715505, 1.46589", \
            "0.0532332, 0.0583491, 0.0681744, 0.0863655, 0.124608, 0.204769, 0.373126, 0.728257, 1.47871", \
            "0.0659887, 0.0725464, 0.0850834, 0.107757, 0.147083, 0.226985, 0.395359, 0.750561, 1.50108", \
            "0.0820075, 0.0902839, 0.106184, 0.13499, 0.184218, 0.266845, 0.434686, 0.789743, 1.54024", \
            "0.102528, 0.112988, 0.133045, 0.169296, 0.231528, 0.333723, 0.504731, 0.858838, 1.60892", \
            "0.129292, 0.142436, 0.167594, 0.213098, 0.291463, 0.420543, 0.626277, 0.981283, 1.72972", \
            "0.164438, 0.181021, 0.212649, 0.269857, 0.368119, 0.530091, 0.790255, 1.19882, 1.94317" \
          );
        }
        fall_transition ("crell_delay_template_10x9_200fF") {
          index_1 ( \
            "0.01, 0.01745, 0.03045, 0.05313, 0.09272, 0.1618, 0.2823, 0.4926, 0.8596, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.001057, 0.002236, 0.004729, 0.01, 0.02115, 0.04472, 0.09457, 0.2" \
          );
          values ( \
            "0.0327431, 0.0380868, 0.0492778, 0.072863, 0.122602, 0.227622, 0.449724, 0.91926, 1.91168", \
            "0.0325478, 0.0379588, 0.0492303, 0.0728658, 0.12262, 0.22761, 0.44972, 0.919018, 1.91197", \
            "0.0319109, 0.0373399, 0.0489862, 0.0728103, 0.122618, 0.22761, 0.449581, 0.919085, 1.91256", \
            "0.0337733, 0.038538, 0.0490525, 0.0723024, 0.122583, 0.227632, 0.449584, 0.919248, 1.91221", \
            "0.0404257, 0.0450156, 0.0541105, 0.0747179, 0.122331, 0.227671, 0.449652, 0.918986, 1.91167", \
            "0.0485869, 0.0542645, 0.0656277, 0.0859502, 0.127856, 0.227607, 0.449787, 0.919314, 1.91209", \
            "0.0639817, 0.0702772, 0.0826504, 0.106195, 0.148586, 0.236922, 0.449569, 0.919244, 1.91214", \
            "0.0888553, 0.0962821, 0.110548, 0.137272, 0.185775, 0.27205, 0.46239, 0.919038, 1.91253", \
            "0.127697, 0.136864, 0.154224, 0.185936, 0.2421, 0.340939, 0.518543, 0.932792, 1.91222", \
            "0.188631, 0.200065, 0.221835, 0.260854, 0.328215, 0.443712, 0.642951, 1.01641, 1.92284" \
          );
        }
      }
    }
  }
}
