echo @bias ${k} ${vin}
destroy all
alter VS_${pin} dc=${vin}
ac lin 1 ${freq} ${freq}
print imag(i(VS_${pin}))
echo @end
