library (no_area) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  cell (x) {
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
  }
}
