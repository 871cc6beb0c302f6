library (voltage_unit_number) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  voltage_unit : 1 ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  cell (x) {
    area : 1 ;
  }
}
