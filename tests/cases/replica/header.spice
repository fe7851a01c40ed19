* header case of the replica bench tests
.temp 27
