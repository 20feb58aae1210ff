* Held-out offsets from the balance point of ${cell}, ${dpin} ${edge} against rising ${cpin}, at ${corner}
${body}
.end
