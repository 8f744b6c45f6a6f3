# datasheet_garbled: datasheet_run with a garbled number

spec/values.csv's comp_energy at tt fast=0 reads "169.7x"; the datasheet
generator must stop with a message naming the line.
