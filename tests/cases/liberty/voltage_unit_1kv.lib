library (voltage_unit_1kv) {
  time_unit : "1ns" ;
  voltage_unit : "1kV" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  cell (x) {
    area : 1 ;
  }
}
