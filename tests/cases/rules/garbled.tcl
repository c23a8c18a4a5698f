# an unbalanced brace and a command the rules file may not run; loading must fail
rule RH.NW.1 {
    space 0.62
    kit {NW.d
file delete -force build
