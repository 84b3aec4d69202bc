v {xschem version=3.4.7 file_version=1.2}
C {no_such_library/no_such_symbol.sym} 0 0 0 0 {name=X1}
this is not xschem
