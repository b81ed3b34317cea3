library (header_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1 furlong";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 70;
}
