# Processor time of a shell's children

# Print the seconds of user and system time of the children, from the output of bash's times
# builtin in a file. The builtin must run in the shell whose children are counted, because a
# subshell starts with none.
children_seconds_of() {
    awk 'NR == 2 { for (k = 1; k <= 2; k++) { split($k, part, "m"); sum += part[1] * 60 + part[2] }
        printf "%.1f\n", sum; found = 1 }
        END { if (!found) exit 1 }' "$1"
}
