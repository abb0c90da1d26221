${name} ${d} ${g} ${s} rail ${model} ${geometry}
