* posxtal top: the core and one trim bank on each crystal pin
* The benches take posxtal_core from its extracted netlist, and the core's LVS schematic joins
* posxtal_core.spice to the leaf cells.
.subckt posxtal VDD VDDB VSS IBIAS XI XO TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
xcore VDD VDDB VSS IBIAS XI XO CLK posxtal_core
xbankxi VDD VSS XI TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 posxtal_bank
xbankxo VDD VSS XO TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 posxtal_bank
.ends posxtal
