* a copy's output not within {{TOL}} V of {{VFINAL}} V at the window's
* end: the next, {{GROWTH}} times the settle time, replaces the measures
if {{UNSETTLED}}
{{WINDOW}}
end
