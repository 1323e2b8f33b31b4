* %{instance} %{from} to %{to}, %{edge} output, %{corner}

.include %{models}
.include %{cells}
.option noinit
.temp %{temp}

VIN %{instance}/%{from} 0 PWL(%{input_pwl})
%{side_sources}
%{cell_line}
%{load_lines}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran delay trig v(%{instance}/%{from}) val=%{input_level} td=%{td} %{from_edge}=1 targ v(%{instance}/%{to}) val=%{output_level} td=%{td} %{edge}=1
.endc
.end
