* point {{I}}: leakage in state {{STATE}}: every input held at its level,
* one DC operating point with gmin and abstol at {{GMIN}} (the transients'
* {{GMIN_TRAN}} would add more current than the cell leaks); the current
* each copy draws from the supply through its own Vpwr
{{ALTERS}}
option gmin={{GMIN}} abstol={{GMIN}}
op
echo "@@point {{I}}"
{{PRINTS}}
option gmin={{GMIN_TRAN}} abstol={{ABSTOL_TRAN}}
destroy all
