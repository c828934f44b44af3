* The cells of bench model
* core, extracted by the project
* core
.subckt core A B
.ends core
* conveyor
.subckt conveyor A B
.ends conveyor
