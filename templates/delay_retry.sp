* not within {{TOL}} V of {{VFINAL}} V at the window's end: the next,
* {{GROWTH}} times the settle time, replaces its measures
if abs(level_{{E}} - {{VFINAL}}) gt {{TOL}}
{{WINDOW}}
end
