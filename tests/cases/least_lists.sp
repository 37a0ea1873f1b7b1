* Least of a list, on a list with its least in the middle, an empty list and a list with a word

vdummy a 0 1
rdummy a 0 1k

.control
op
set values = ( 51.9 43.2 60 )
if $?empty
  set values = ( )
end
if $?word
  set values = ( 51.9 none 60 )
end
source benches/fixtures/least.ctl
echo "result least = $least"
.endc
.end
