* window {{K}}: the output is read at {{TEND}} s
tran {{TSTEP}} {{TSTOP}}
{{MEASURES}}
