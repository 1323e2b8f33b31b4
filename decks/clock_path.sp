* Capture clock from %{port} to %{capture}, %{corner}

.include %{models}
.include %{cells}
.option noinit
.temp %{temp}

VCLK %{port} 0 PWL(%{pwl})
%{network}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
%{measures}
.endc
.end
