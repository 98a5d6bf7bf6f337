{common}
* Load of each entry, given to the netlist parser, because a number read by alter can differ in its last bit
{references}
* Run every entry in this one process, and quit, because batch mode would otherwise run one more transient
.control
{entries}
quit
.endc
.end
