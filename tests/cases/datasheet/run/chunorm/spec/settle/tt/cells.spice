* The cells of bench settle
* core, extracted by the project
* core
.subckt core A B
.ends core
* conveyor
.subckt conveyor A B
.ends conveyor
