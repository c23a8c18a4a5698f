# a rules file that runs a command other than rule; loading must fail
rule RH.NW.1 {space 0.62 kit {NW.d} reason {test}}
exec touch /tmp/rh_rules_escape
