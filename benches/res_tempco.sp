* res_xhigh_po load unit (2.85 um wide, 5.73 um long) over temperature
* Included after a model library line; prints the resistance at -40, 27 and 125 C.
.param ires=10u
xr a 0 0 sky130_fd_pr__res_xhigh_po_2p85 l=5.73
i1 0 a dc {ires}
.control
set noaskquit
foreach celsius -40 27 125
  option temp=$celsius
  op
  let ohms = v(a) / 10u
  echo "temp = $celsius"
  print ohms
end
.endc
.end
