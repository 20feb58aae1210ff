* Master latch storage node of ${cell}, ${dpin} ${edge} against rising ${cpin}, at ${corner}
${body}
.save v(xdut.${storage})

.control
${runs}
.endc
.end
