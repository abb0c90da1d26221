* ${stack}: CB, then NCB widths (units of W/L = 4) ${widths} from the boundary node to the rail
.subckt ${stack} out gon goff rail body
${devices}
.ends ${stack}
X${stack} out_${stack} gon goff rail body ${stack}
VOUT_${stack} out_${stack} 0 ${v_out}
