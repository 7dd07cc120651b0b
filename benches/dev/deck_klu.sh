#!/bin/bash
# A model bench run folder's deck run again as it is and with klu on its .options line, side by
# side (design runs): benches/dev/deck_klu.sh RUNDIR DECK OUTDIR SPICEINIT_DIR; prints CPU-s (user + sys),
# transient iterations and time points of each.
run=$1; deck=$2; out=$3; export SPICE_USERINIT_DIR=$4
for v in base klu; do
  mkdir -p $out/$v; cp $run/$deck.sp $out/$v/$deck.sp
  [ $v = klu ] && sed -i -e '/^\.options/ s/$/ klu/' $out/$v/$deck.sp
  sed -i -e '0,/^\.endc/ s/^\.endc/rusage traniter tranpoints\n.endc/' $out/$v/$deck.sp
done
for v in base klu; do
  ( cd $out/$v && /usr/bin/time -f "$v %U %S" -o time.txt ngspice -b $deck.sp > $deck.log 2>&1 ) &
done
wait
for v in base klu; do
  echo "$deck $v cpu $(awk '{print $2+$3}' $out/$v/time.txt) $(grep -E 'Transient (iterations|timepoints)' $out/$v/$deck.log | tr -s ' ' | tr '\n' ' ')"
done
