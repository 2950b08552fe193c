# Counts the places where Magic's DRC takes a rectangle for a triggered rule from the maxwidth
# list while the count it uses runs past the eight entries that list holds.
set pagination off
set breakpoint pending on
break DRCbasic.c:1135 if triggered > 7 && mrd != 0
commands
silent
printf "past the list: rule %d, count %d\n", cptr->drcc_tag, triggered
continue
end
break DRCbasic.c:1514 if triggered > 7 && mrd != 0
commands
silent
printf "past the list: rule %d, count %d\n", cptr->drcc_tag, triggered
continue
end
run
